# squall-tank

Squall-tank is a 10 GHz push-pull class-C LC VCO hard macro on IHP SG13G2 (sg13_lv devices, 1.2 V) for the
phase-locked local oscillator of a qubit-control chip. A complementary cross-coupled pair drives an off-core
1.0 nH coil, a 3-bit switched-capacitor bank sets the coarse band and a MOS varactor tunes within it. The macro
powers down between pulse sequences. When PD falls, a small SystemVerilog sequencer precharges the core gates to
class-B start levels, releases them into class C and asserts READY once amplitude and frequency have settled.

```
                         VDD
          +---------------+----------------+
          |   PMOS pair MP1/MP2 (class C)   |  gates AC-coupled from the opposite tank node,
          |                                 |  biased at VBP through rppd
   TANKP -+---- coil (outside the core) ----+- TANKN
          |  cap bank, 3 bits, 7 units      |  CODE[2:0], gated by PD
          |  varactor pair via cap_cmim     |  VT, 0.2 to 1.0 V
          |   NMOS pair MN1/MN2 (class C)   |  gates AC-coupled, biased at VBN through rppd
          +---------------+-----------------+
                          | TAIL, tail cap
              tail mirror, its reference steered by the amplitude loop, PD switch
  amplitude_loop: tank peak detector against a replica -> tail reference between a minimum and a maximum
  gate_bias: VBN (tail-voltage loop), VBP (common-mode loop on the tank), precharge switches (PRE), PD levels
  output_buffer: TANKP/TANKN -> CML stage -> CMOS stage -> OUTP/OUTN -> divider input stage
  sequencer: REF, PD -> PRE, READY
```

The core (pairs, tail, loops, bank and varactor) is drawn as the hard macro vco_core by a KLayout script on
the kit's PCells (layout/vco_core.py; doc/layout.png): 208.3 x 223.9 um, 46,640 um2, DRC clean and LVS matched
in `signoff run signoff/vco_core.toml`. The output buffer, the coil and the sequencer are not drawn. The
schematic of vco_core holds 187 MOS, 39 rppd and 33 MIM capacitors. Magic's extraction gives every finger a
device of its own (515 MOS); the project signs off on its own extraction (layout/merge_fingers.py), which merges
parallel fingers back to 188 MOS (the bank's dummy unit adds a switch and a pull-down, which merge into one
because all their terminals sit on ground, and two MIM capacitors), keeps the 39 rppd and 35 MIM capacitors, and of Magic's 2,703
parasitic capacitors keeps 670: couplings under 0.5 fF go to ground at both of their nets, and each net keeps
its whole capacitance. That extraction simulated at about 2.1 s of CPU a nanosecond of the core bench against
1.9 s for the schematic, and Magic's own at 4.2 s (measured on the previous drawing of the core).

## Results

Every figure below comes from one sign-off run in a fresh clone (`bash .ci/run`, which runs `signoff run` on
signoff/vco_core.toml and then on signoff/squall_tank.toml; 75 minutes on 8 cores, 430 CPU-minutes) of
the circuits and benches of this landing. The netlist column says what was
simulated: "extracted" is the whole macro with the drawn core's merged extraction in place of its blocks (the
buffer, coil and tank-line wire loads stay schematic, since they are not drawn), and "schematic core_open" is
the core's schematic blocks with its loops or supplies opened, for the benches that break a loop or probe a
device by name, which the extracted netlist can't give; core_open carries none of the drawn core's wiring, so
its tank resonates about 17% higher than the extracted one (start_margin bench, 12.4 against 10.6 GHz at code
0). Both configurations signed off (SIGNOFF PASS), with all 42 rows of signoff/squall_tank.toml met and its
three planted faults caught. signoff/pending holds two items of the project's own: the buffer's swing at one
corner crossing, and the bias loops' term of the phase-noise estimate.

| Row | Limit | Typical | Slow | Fast | Netlist | Status |
|---|---|---|---|---|---|---|
| core frequency, code 3, VT 0.6 V (GHz), core bench | 9.6 to 10.4 | 9.79 | 9.65 | 10.00 | extracted core alone | met |
| covered span (GHz), tune | 9.6 to 10.4 inside | 9.02 to 10.61 | 8.78 to 10.46 | 9.30 to 10.78 | extracted | met |
| overlap of adjacent codes (%) | at least 20 | 38.0 | 39.0 | 29.8 | extracted | met |
| overlap under mismatch, 5 samples (%) | at least 20 | 37.9 worst | | | extracted | met |
| code step, and under mismatch (MHz) | at least 0 | 120.9, 119.7 worst | 130.5 | 111.0 | extracted | met |
| drift within a tuning point: frequency, amplitude (%) | 0.05, 1 | 0.006, 0.34 | 0.007, 0.63 | 0.005, 0.39 | extracted | met |
| amplitude (V peak): code 7 at slow, 0 and 85 C; code 0 at typical | at least 0.3 | 0.453 (code 0) | 0.395, 0.398 | | extracted | met |
| amplitude drift at the band ends (%) | at most 1 at slow | | 0.139, 0.186 | | extracted | met |
| wake: amplitude error, frequency error, ripple (%) | 10, 0.2, 5 | 2.79, 0.033, 2.95 | 2.74, 0.012, 2.93 | 2.12, 0.041, 2.19 | extracted | met |
| wake settled, READY after PD falls (ns) | READY at most 200, after settling | 74.3, 178.6 | 104.9, 178.3 | 63.0, 178.8 | extracted | met |
| frequency at the divider input, code 3, VT 0.6 V (GHz) | 9.6 to 10.4 at typical | 9.68 | | | extracted | met |
| swing at the divider input (% of VDD) | at least 50 | 71.7 | 61.9 | 71.6 | extracted | met |
| OUTP, OUTN before READY (mV) | at most 50 | 38.2 | 39.0 | 31.8 | extracted | met |
| active power (mW) | at most 4.5 at typical | 3.87 | | | extracted | met |
| power-down current (uA) | at most 1 at fast | | | 0.679 | schematic core_open | met |
| power-down levels: largest spread of any node after 2 us from three starting states (mV) | at most 100 at slow | | 1.2e-7 | | extracted | met |
| start margin at code 7 | at least 1.5 | 2.38 | 1.71 (0 C), 1.62 (85 C) | 3.00 | schematic core_open | met |
| saturation margin (V) | at least 0 at typical | 0.051 | | | schematic core_open | met |
| loop margins, worst of codes 0 and 7: common mode, tail, amplitude (deg) | at least 45 | 74.3, 89.9, 64.0 | 74.1, 87.5, 62.5 | 74.3, 86.5, 57.4 | schematic core_open | met |
| phase noise at 1 MHz, Leeson estimate (dBc/Hz) | -100, stretch | -107.5 | -106.3 | -106.7 | extracted, resonator schematic | stretch met |
| conduction share of the period (%) | 40, stretch | 72.8 | | | schematic core_open | stretch missed |
| model against transistors, code 3 at VT 0.6 V (%) | at most 1 | 0.17 | 0.15 | 0.08 | model against extracted | met |
| sequencer bench around the model: failed checks; reset test: unknown outputs | 0, 0 | 0 of 267, 0 | | | model, RTL and gates | met |
| routed sequencer: violations; setup and hold slack, worst of slow and fast (ns) | 0; at least 0 | 0; 6.86 (slow), 0.126 (fast) | | | stock OpenROAD flow | met |

The loops cross over at 23 to 32 MHz (common mode), 28 to 45 MHz (tail) and 10 to 20 MHz (amplitude) over the
three corners. The band-end wake (wake_ends) holds the same rows at codes 0 and 7, with ripple 3.76, 3.69 and
2.78% and READY 69.0 ns or more after settling. The tune bench sweeps VT up at even codes and down at odd ones
and reads each code's first point 32 ns after its switch, which brought the amplitude drift after the switch
from code 3 to code 4 at slow from 1.51% to 0.64%. The oscillator benches step at 4 ps and take the
trapezoidal rule's frequency error out at each run's own steps (design notes, Integration method and step).
The five mismatch samples are judged by the overlap and code-step rows only; their largest amplitude drift
within a tuning point was 1.06%, in sample 2 at code 0's first point, the first reading after the wake (122 to
124 ns into the run). Each bench's time in that run (each run's time from its start to its end, one thread on
a core of its own with up to eight cores busy, so about its CPU time): tune 16 to 17 minutes (8 runs),
stability 27 (3), wake_ends 20 to 23 (3), amplitude 12.5 to 13 (3), wake 12 to 13 (3), conduction 8, power 5,
model 4.5 to 5.5 (3), noise 3 to 4 (3), core 2.5 (3, in signoff/vco_core.toml), logic 1.3, flow under 1, pd,
pd_levels and start_margin under 1, and the three planted faults 11. That is 430 CPU-minutes in all (GNU
time). A second fresh-clone run of the same circuits and benches, on this machine while it ran slower, took 85
minutes and 492 CPU-minutes (tune 21, stability 29 and wake_ends 25 minutes at typical). So the run sits about
the plan's 450 and over its aim of 250, and on two cores it would take 215 to 245 minutes, past the two hours
that a CI run may take; the analysis is in the design notes (Run time of the oscillator benches). The
sequencer routed by the stock OpenROAD flow (39 cells) has setup slacks of 6.86 and 7.41 ns and hold slacks of
0.364 and 0.126 ns at the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) cell corners with a 5% derate.

The datasheet (doc/datasheet.rst) explains the design. The review of the plan is in doc/design_review.rst and
every design failure met on the way is in doc/design_notes.rst.

## Corner crossings

Each block's shortest bench ran once outside CI (`make -k -j 2 crossings`, on the circuits of this landing,
schematic blocks; the whole-macro harness at code 7, VT 1.0 V). Figures are from build/crossings/summary.txt
of that run.

| Bench | Figure | slow, 85 C | fast, 0 C, 1.08 V | fast, 85 C, 1.08 V | cap wcs, ff | cap bcs, ss |
|---|---|---|---|---|---|---|
| core_osc | tank amplitude (V peak) | 0.338 | 0.355 | 0.356 | 0.428 | 0.344 |
| core_osc | settled after PD (ns) | 89.0 | 49.6 | 59.0 | 55.5 | 70.9 |
| core_osc | ripple (%) | 3.21 | 3.70 | 3.36 | 2.25 | 3.97 |
| buffer | swing at 10.0 / 11.2 GHz (% of VDD) | 52.6 / 45.9 (missed) | 71.9 / 65.5 | 62.5 / 56.3 | 67.7 / 61.6 | 62.4 / 55.2 |
| buffer | stage 1 tail margin (mV) | 18.7 | 79.7 | 38.9 | 161.5 | 57.4 |
| varactor | C-V midpoint (V), span (fF) | 0.513, 30.7 | 0.463, 29.0 | 0.418, 27.2 | 0.450, 31.2 | 0.559, 28.2 |
| bank | unit step (fF), code 0 (fF) | 15.36, 37.8 | 12.06, 35.3 | 12.04, 35.3 | 15.60, 36.5 | 11.98, 35.7 |

The buffer's swing at slow and 85 C above 10.4 GHz is the one miss; it stands in signoff/pending.

## Pins

| Pin | Direction | Range | Function |
|---|---|---|---|
| VDD | supply | 1.08 to 1.32 V | single supply |
| VSS | ground | 0 V | substrate and return |
| PD | input | CMOS | power-down, high is off |
| CODE[2:0] | input | CMOS | coarse code, frequency falls as the code rises |
| VT | analog input | 0.2 to 1.0 V | fine tune, frequency falls as VT rises |
| REF | input | CMOS, 100 MHz | sequencer clock |
| OUTP, OUTN | output | CMOS | differential output to the divider, both low in power-down |
| READY | output | CMOS | high once amplitude and frequency have settled |
| TANKP, TANKN | analog | | coil terminals of the drawn core |

## Layout of the repository

| Folder | Contents |
|---|---|
| circuits/ | one hand-written SPICE subcircuit a block, and the two levels above them (vco_core, squall_tank) |
| layout/ | the KLayout script that draws vco_core from the block netlists, its router and device macros, and the finger merge of the extracted netlist (layout/layout.mk) |
| rtl/ | the wake-up sequencer in SystemVerilog, and its synthesis to sg13g2 cells (rtl/rtl.mk) |
| flow/ | the sequencer through the stock OpenROAD flow on ihp-sg13g2 and its timing at the slow and fast cell corners (flow/run.sh) |
| model/ | the Verilog-A model of the macro for OpenVAF, whose defaults are the typical fit |
| benches/ | ngspice benches of the whole macro; benches/blocks/ holds the block benches, benches/loads/ the divider load and shared frames, benches/logic/ the sequencer's reset test in Icarus |
| squall_tank/ | Python measurements (frequency, envelope, settling, covered span, overlap, lock-in), the bench post scripts, the model bench and the sequencer bench around the model |
| scripts/ | the opened-core writer, the block-bench runner, the Yosys-netlist to SPICE converter, the model's tuning curves and the plot generators |
| signoff/ | the sign-off configurations (the whole macro, the drawn core), their locked limits and the pending list |
| doc/ | datasheet, design review, design notes and the layout picture |
| tests/ | pytest tests of the measurements, post scripts and netlist tools; tests/cases/ holds inputs written here, tests/faults/ the planted faults |

## Building and testing

The project needs the `signoff` command, which is installed on the design machines. It judges every bench
against the specification and ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means
that everything that failed is on the pending list (signoff/pending), which CI prints.

| Command | What it does |
|---|---|
| `make` | builds every view (the synthesised sequencer and its SPICE netlist, the opened core, the drawn core's GDS and its merged extraction) and runs the wake bench at typical |
| `make check` | the test command: runs the pytest tests and then `signoff run` on every configuration in signoff/ |
| `bash .ci/run` | what CI runs: installs the Python packages, builds from source and calls `make check` |
| `make gds merged` | draws build/gds/vco_core.gds and writes the merged extraction build/extracted/vco_core_merged.spice |
| `make -k -j 2 crossings` | the block benches once at each corner crossing, outside CI (build/crossings/summary.txt) |
| `make tune-held` | held tuning points against the tune bench's short ones, outside CI |
| `make code-step` | the band switch from code 3 to code 4 in settled oscillation at typical and slow, outside CI (build/code_step/) |
| `make model-curves` | every code's frequency against VT in 10 mV steps and its Kvco, from the model at each corner with the parameters of the last sign-off run's model bench, outside CI (build/model_curves/) |
| `signoff sim signoff/squall_tank.toml BENCH --corner typical` | one bench at one corner, while designing |

The tools come from the design machine's image: ngspice 45 with OSDI and d_cosim, OpenVAF, Yosys with
read_slang, Icarus Verilog 13, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME` (`.ci/run` takes
/opt/orfs/flow where it is unset), Magic and Netgen (which `signoff` runs for LVS and extraction), KLayout and
the IHP SG13G2 PDK under `$PDK_ROOT`. Python 3.11 needs numpy, scipy, pytest and matplotlib, which `.ci/run` installs with
pip; the layout script needs KLayout's Python module, which `.ci/run` takes from `$PYTHON_EXE` (the machine's
EDA Python) or installs with pip.
