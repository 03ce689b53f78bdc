* Common-mode loop gain in settled oscillation, broken at VBP
.param code=0 vtone=0 itone=0
.param code0={code-2*floor(code/2)} code1={floor(code/2)-2*floor(code/4)} code2={floor(code/4)}

* Stand-in for bank and varactor, harness only
.param ctank={183f+(code-3)*13.8f} gbank={125u+code*41.7u}
.include $ROOT/circuits/coil.spice
Xcoil tankp tankn coil
Ctank tankp tankn {ctank}
Gbank tankp tankn tankp tankn {gbank}

* Device under test, with VBP split into the amplifier side and the core side
Xcore tankp tankn gn1 gn2 gp1 gp2 tail vbn vbpcore pd vdd vss core
Xtail tail c0 c1 c2 pd vdd vss tail_mirror
Xbias tankp tankn gn1 gn2 gp1 gp2 vbn vbpamp pre pd vdd vss gate_bias

* Loop break
* One run injects a voltage in series, the other a current into the joint. Seven tones, each a
* whole number of cycles in the 200 ns window, are locked in separately by the post script.
Vamp vbpamp joint 0
Binject vcore joint V={vtone*(sin(6.2832e6*5*(time-50n))+sin(6.2832e6*10*(time-50n))+sin(6.2832e6*15*(time-50n))+sin(6.2832e6*20*(time-50n))+sin(6.2832e6*30*(time-50n))+sin(6.2832e6*40*(time-50n))+sin(6.2832e6*60*(time-50n)))*(time>50n)}
Vcoreside vcore vbpcore 0
Bcurrent 0 joint I={itone*(sin(6.2832e6*5*(time-50n))+sin(6.2832e6*10*(time-50n))+sin(6.2832e6*15*(time-50n))+sin(6.2832e6*20*(time-50n))+sin(6.2832e6*30*(time-50n))+sin(6.2832e6*40*(time-50n))+sin(6.2832e6*60*(time-50n)))*(time>50n)}

* Start near the final amplitude, so no wake sequence is needed
.ic v(tankp)=0.9 v(tankn)=0.3

* Supplies and controls
Vdd vdd 0 {vdd}
Vss vss 0 0
Vpdsrc pdsrc 0 0
Rpd pdsrc pd 1k
Vpresrc presrc 0 0
Rpre presrc pre 1k
Vc0 c0src 0 {code0*vdd}
Rc0 c0src c0 1k
Vc1 c1src 0 {code1*vdd}
Rc1 c1src c1 1k
Vc2 c2src 0 {code2*vdd}
Rc2 c2src c2 1k

.options method=gear reltol=1e-4
.control
set wr_vecnames
set wr_singlescale
save vbpamp vcore i(Vamp) i(Vcoreside) tankp tankn

* The 4 ps step keeps 25 points a carrier cycle. Only averaged signals are measured here.
foreach c 0 7
  foreach mode voltage current
    alterparam code = $c
    if $mode eq voltage
      alterparam vtone = 1m
      alterparam itone = 0
    else
      alterparam vtone = 0
      alterparam itone = 0.1u
    end
    reset
    tran 4p 250n 50n 4p
    linearize
    let amp = v(vbpamp)
    let core = v(vcore)
    let iamp = i(Vamp)
    let icore = i(Vcoreside)
    let tank = v(tankp) - v(tankn)
    set table = stability_code{$c}_{$mode}.txt
    wrdata $table amp core iamp icore tank
    destroy all
  end
end
.endc
.end
