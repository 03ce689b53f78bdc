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
the kit's PCells (layout/vco_core.py; doc/layout.png), DRC and LVS clean, and extracted. The output buffer,
the coil and the sequencer are not drawn.

## Results

Every figure comes from the CI sign-off run of this landing (`signoff run signoff/squall_tank.toml`, 27 minutes
on 8 cores), on the schematic of the whole circuit with estimated wire loads. Nothing is drawn or extracted yet
and the behavioural model is not built yet. The verdict is SIGNOFF OPEN: every row not met stands in
signoff/pending with its figure and reason. The slow corner is the open problem, because the core does not start
at ss, 1.08 V and 0 C.

| Row | Limit | Typical | Slow | Fast | Status |
|---|---|---|---|---|---|
| covered span (GHz) | 9.6 to 10.4 inside | 8.98 to 11.60 | no oscillation | 9.29 to 11.62 | open at slow |
| overlap of adjacent codes (%) | at least 20 | 25.0 | no oscillation | 16.5 | open |
| overlap under mismatch, 5 samples (%) | at least 20 | 24.6 worst | | | met |
| code order, and under mismatch (MHz) | at least 0 | 207, 206 worst | no oscillation | 202 | open at slow |
| amplitude, code 7 (V peak) | at least 0.3 at slow, 0 and 85 C | 0.50 | no start | | open |
| wake: amplitude error, frequency error, ripple (%) | 10, 0.2, 5 | 0.14, 0.007, 0.16 | never settles | 0.37, 0.004, 0.36 | open at slow |
| READY after PD falls (ns) | at most 200 | 179.1 | 179.1 (band-end wake) | 179.1 | open at slow |
| frequency at the divider input, code 3, VT 0.6 V (GHz) | 9.6 to 10.4 at typical | 9.95 | | | met |
| swing at the divider input (% of VDD) | at least 50 | 69.8 | no swing | 82.8 | open at slow |
| common-mode loop phase margin (deg) | at least 45 | 78 | 66 | -68 | open at fast |
| active power (mW) | at most 4.5 at typical | 3.54 | | | met |
| power-down current (uA) | at most 1 at fast | | | 0.92 | met |
| phase noise at 1 MHz, Leeson estimate (dBc/Hz) | -100, stretch | -105.8 | no oscillation | -108.7 | stretch |
| conduction share of the period (%) | 40, stretch | 90 | | | stretch |
| model against transistors, logic bench, flow | | | | | not built yet |

The datasheet (doc/datasheet.rst) explains the design and its curves. The review of the plan is in
doc/design_review.rst and every design failure met on the way is in doc/design_notes.rst.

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
| benches/ | ngspice benches of the whole macro; benches/blocks/ holds the block benches, benches/loads/ the divider load and shared frames |
| squall_tank/ | Python measurements (frequency, envelope, settling, covered span, overlap, lock-in) and the bench post scripts |
| scripts/ | the opened-core writer, the block-bench runner, the Yosys-netlist to SPICE converter and plot generators |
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
| `signoff sim signoff/squall_tank.toml BENCH --corner typical` | one bench at one corner, while designing |

The tools come from the design machine's image: ngspice 45 with OSDI and d_cosim, Yosys with read_slang,
Icarus Verilog 13, Magic and Netgen (which `signoff` runs for LVS and extraction), KLayout and the IHP SG13G2
PDK under `$PDK_ROOT`. Python 3.11 needs numpy, scipy, pytest and matplotlib, which `.ci/run` installs with
pip; the layout script needs KLayout's Python module, which `.ci/run` takes from `$PYTHON_EXE` (the machine's
EDA Python) or installs with pip.
