* Amplitude detector against its replica for a driven tank, loop open
.param swing=0

* drive
* Each tank node swings half the differential peak about 0.564 of VDD, through 50 ohm.
Vtankp drivep 0 dc {0.564*vdd} sin({0.564*vdd} {swing/2} 10G)
Vtankn driven 0 dc {0.564*vdd} sin({0.564*vdd} {-swing/2} 10G)
Rdrivep drivep tankp 50
Rdriven driven tankn 50

* blocks under test, with the bias reference of gate_bias and the tail mirror's diode as the load
Xamplitude tankp tankn tailref nbias pbias pdb pd vdd vss amplitude_loop
Xtail tail tailref vdd vss vss pd vdd vss tail_mirror
Xbias tankp tankn gn1 gn2 gp1 gp2 tail tailref vbn vbp nbias pbias pdb pre pd vdd vss gate_bias
Vtail tail 0 0.25
Cgn1 gn1 0 150f
Cgn2 gn2 0 150f
Cgp1 gp1 0 150f
Cgp2 gp2 0 150f

Vdd vdd 0 {vdd}
Vss vss 0 0
Vpd pd 0 0
Vpre pre 0 0

.options reltol=1e-4
.control
foreach value 0 0.3 0.45 0.6
  alterparam swing = $value
  reset
  save xamplitude.peak xamplitude.ref tailref xamplitude.dg1 xamplitude.level
  tran 2p 20n 0 2p
  meas tran peak avg v(xamplitude.peak) from=16n to=20n
  meas tran ref avg v(xamplitude.ref) from=16n to=20n
  meas tran gate_pk max v(xamplitude.dg1) from=16n to=20n
  meas tran gate_avg avg v(xamplitude.dg1) from=16n to=20n
  let error = peak - ref
  let gate_swing = gate_pk - gate_avg
  echo "# swing $value peak-ref $&error gate $&gate_swing ref $&ref"
  destroy all
end
.endc
.end
