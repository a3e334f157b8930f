# flocdc

flocdc is a capacitance-to-digital hard macro for a battery-assisted RFID humidity tag on IHP
SG13G2. It converts a humidity sensor of 1.0 to 1.6 pF into a 12-bit code in 128 cycles of a
500 kHz clock, with 1 LSB equal to Cref / 4096 (0.293 fF). The converter is a second-order
incremental switched-capacitor delta-sigma modulator whose OTAs are current-starved
inverter-based cascodes. Each OTA is switched off in its idle phase by pulling its starving
gates to the rails, and the whole macro sits in power-down between conversions.

The sensor charge is balanced against on-chip cap_cmim capacitors built from one 150 fF unit:
Cref (8 units), Coff (6 units) and a pedestal Cped (1 unit). Every charge step uses the full
supply, so the code is ratiometric:

    mu   = (Cx - Coff + Cped) / Cref
    CODE = min(4095, round(S * 64 / 129))

where S is the sum of the running sums of the 128 comparator bits. The nominal codes are 853,
1877 and 2901 at 1.0, 1.3 and 1.6 pF.

## Block diagram

```
                 VDDA                                                    VDDD
                  |                                                       |
   EXC --||-- CX -+--[int1: OTA1, Cint1 20 pF, Chold, Cref/Coff/Cped]-- U1 --+--[int2: OTA2, Cs2, Cint2]-- U2
       sensor        ^ top plates, bottom-plate drivers     |                              |
                     |                                      +------> comparator <----------+
                     |                                       (U1 held, U2 live, StrongARM)
                     |                                                  | BIT
   bias (constant gm, rppd, start-up; line followers; Vcm replica) --> OTAs, Vcm
                     |                                                  |
   CLK --> phases (P1, P2, STEP, REFDN, STB, TRK, OTA1ON, OTA2ON, RST) <-+--> flocdc_ctrl (SystemVerilog)
                                                        EN, RUN, RSTI, DYNPD <--'   CODE[11:0], DONE, BS
```

Integrator 1 takes all the signal charge on its positive input. Its top plates return to VTOP, a
reference of their own that settles to Vcm, and its negative input holds Vcm on Chold, sampled at
the instant the top plates leave VTOP. All bottom plates and the sensor
excitation step together 60 ns into phase 2, once the bit is known. OTA1 is on in phase 2 and
OTA2 in phase 1, each until its output has been sampled; DYN_PD low keeps both on.

| block | file | contents |
| --- | --- | --- |
| `ota1`, `ota2` | `cells/ota1.sp`, `cells/ota2.sp` | starved inverter cascode OTA with split PMOS gates on coupling capacitors (levels refreshed in reset), linear-MOS CMFB pair under the starving NMOS, NMOS starving gate from a copy of the starving PMOS, starving-gate drivers; in power-down every gate level sits at a rail, and the refresh level VGATE has a branch that runs only in the wake |
| `int1` | `cells/int1.sp`, drawn by `layout/int1.py` | OTA1, Cint1 (four units), Chold, Cref, Coff, Cped, bottom-plate drivers, TG switches, reset |
| `int2` | `cells/int2.sp` | OTA2, Cs2 (4 units) and Cint2 (20 units) a side, switches, reset, a 2.5 Mohm rhigh bleed from each summing node to Vcm |
| `comparator` | `cells/comparator.sp` | StrongARM with weighted U1 and U2 pairs, U1 track-and-hold, latch |
| `bias` | `cells/bias.sp` | constant-gm core with rppd and start-up, followers for the starving-gate lines, cascode biases, Vcm replica with a 5 pF reservoir and a pull-up follower, top-plate reference VTOP |
| `phases` | `cells/phases.sp` | non-overlapping phases, bottom-plate step, strobe and OTA enables from the gated clock |
| `flocdc` | `cells/flocdc.sp` | the top level, with the controller in Icarus through d_cosim, sg13g2_stdcell buffers and the clock gate (CLK or RSTI, on VDDD) |
| `flocdc_ctrl` | `rtl/flocdc_ctrl.sv` | reset, 3 wake cycles, 128 conversion cycles, two accumulators, code |

## Ports

| port | direction | description |
| --- | --- | --- |
| VDDA, VSSA | supply | analog, 1.08 to 1.32 V |
| VDDD, VSSD | supply | controller, same level as VDDA |
| CX | analog | sense electrode of the sensor |
| CLK | input | 500 kHz, 50% duty |
| RST_N | input | asynchronous reset, active low |
| START | input | starts a conversion from power-down; the bias starts from START itself |
| DYN_PD | input | 1 enables in-cycle power-down; registered at START |
| CODE[11:0] | output | last result |
| DONE | output | high for one cycle when CODE is new |
| BS | output | the bitstream, one bit a cycle |

## Results

Each figure below comes from the `.ci/run` of commit d27999d (2026-12-26, 8 cores, 2,562 s) on a
clean clone with an empty HOME, simulated in ngspice 45 with the kit's models; the commits after it
change only documents. That run ended SIGNOFF OPEN, with every missed row in `signoff/pending`.
Where integrator 1 is in a bench it is simulated from its extracted layout (DRC clean, LVS match),
and every other block from its schematic, so signoff labels those rows as met or missed on the
schematic. No row comes from the model yet.

| row (limit) | typ | slow | fast | bench | netlist | run |
| --- | --- | --- | --- | --- | --- | --- |
| codes at 1.0 / 1.3 / 1.6 pF, START after 200 us of power-down (ideal 853 / 1877 / 2901 at typ) | 880 / 1901 / 2922 | 552 / 1477 / 2405 | 1245 / 2371 / 3492 | convert3 | int1 extracted, rest schematic | `.ci/run` of d27999d |
| midpoint error (at most 4 LSB) | 0 LSB | 1.5 LSB | 2.5 LSB | convert3 | int1 extracted, rest schematic | `.ci/run` of d27999d |
| span error, typical (at most 3 %) | 0.293 % |  |  | convert3 | int1 extracted, rest schematic | `.ci/run` of d27999d |
| span error (at most 15 %) | 0.293 % | 9.521 % | 9.717 % | convert3 | int1 extracted, rest schematic | `.ci/run` of d27999d |
| OTA1 phase margin (at least 60 deg) | 72.0 deg (worst of three) |  |  | stability | int1 extracted, rest schematic | `.ci/run` of d27999d |
| OTA1 CMFB phase margin (at least 45 deg) | 76.5 deg (worst) |  |  | stability | int1 extracted, rest schematic | `.ci/run` of d27999d |
| OTA2 phase margin (at least 60 deg) | 66.8 deg (worst) |  |  | stability | int1 extracted, rest schematic | `.ci/run` of d27999d |
| OTA2 CMFB phase margin (at least 45 deg) | 92.3 deg (worst) |  |  | stability | int1 extracted, rest schematic | `.ci/run` of d27999d |
| bias current after a 1 ms ramp over release (0.9 to 1.1) | 1.00 (worst) |  |  | startup | schematic (bias) | `.ci/run` of d27999d |
| wake-up (at most 10 us) | no figure: Vcm 1.01 % off when RUN rises in the first wake | no figure: Vcm 1.19 % off | 8.002 us | wakeup | int1 extracted, rest schematic | `.ci/run` of d27999d |
| power-down current (at most 100 nA, fast) |  |  | 70.321 nA | powerdown | int1 extracted, rest schematic | `.ci/run` of d27999d |
| OTA1 offset, 30 seeds (within +-10 mV at 3 sigma) | 0.83 mV (worst) |  |  | mismatch | schematic (OTA1) | `.ci/run` of d27999d |
| OTA1 output common mode, 30 seeds (at most 20 mV sigma) | 16.8 mV (worst) |  |  | mismatch | schematic (OTA1) | `.ci/run` of d27999d |
| supply current over a whole conversion (at most 16 uA) | 15.472 uA |  |  | current | int1 extracted, rest schematic | `.ci/run` of d27999d |
| current with in-cycle power-down over without (at most 0.88) | 0.7339 |  |  | current | int1 extracted, rest schematic | `.ci/run` of d27999d |
| codes at 1.3 pF with DYN_PD high and low, difference (project row, at most 3 LSB) | 35 LSB (1901 / 1866) |  |  | current | int1 extracted, rest schematic | `.ci/run` of d27999d |
| OTA gain over +-80 mV per output (project rows, at least 70 dB) | OTA1 52.6, OTA2 54.6 dB | OTA1 55.6, OTA2 58.2 dB | OTA1 46.0, OTA2 46.3 dB | gain | int1 extracted, rest schematic | `.ci/run` of d27999d |
| summing-node drift over 128 cycles, 10 mV OTA1 offset (project row, at most 0.1 mV) | 0.015 mV | 0.052 mV | 0.178 mV | drift | int1 extracted, rest schematic | `.ci/run` of d27999d |
| comparator decision, 1 mV of U2 or weighted U1 (project row, at most 30 ns) | 1.82 ns | 17.6 ns | 1.14 ns | comparator | schematic | `.ci/run` of d27999d |
| comparator decisions of the wrong sign (project row, none) | 0 | 0 | 0 | comparator | schematic | `.ci/run` of d27999d |
| non-overlap of P1 and P2 (project row, at least 20 ns) | 24.5 ns | 28.1 ns | 21.6 ns | phases | schematic | `.ci/run` of d27999d |
| OTA enables, reset and REFDN at a wrong level (project row, none) | 0 | 0 | 0 | phases | schematic | `.ci/run` of d27999d |
| controller bench mismatches (none) | 0 (8,334 conversions) |  |  | logic | RTL in Icarus | `.ci/run` of d27999d |
| controller outputs unknown after reset (none) | 0 |  |  | logic | RTL in Icarus | `.ci/run` of d27999d |
| controller setup / hold slack, slow and fast Liberty, 5% derate (at least 0) | 8.03 / 0.11 ns |  |  | flow | routed netlist, OpenROAD | `.ci/run` of d27999d |
| controller routing violations (none) | 0 |  |  | flow | routed netlist, OpenROAD | `.ci/run` of d27999d |

Where a row shows one figure for several corners it is the worst, as signoff reports it. The
decoder's code equals the controller's CODE in every conversion above. Every row that is missed
or not measured stands in `signoff/pending` with its reason, together with the parts not built
yet (the model, the datasheet and the planted circuit fault that must move a model figure). The
planted layout fault (a swapped OTA1 input in the layout script) is caught by LVS, and the
planted circuit fault (the phase generator's first timing capacitor at the third stage's size)
by the phases bench at fast.

Typical devices and passives at 1.08 V and -40 C, where OTA1's PMOS half has the least headroom,
are not a signoff corner; convert3 ran there with START after 200 us of power-down (`signoff sim
crossings/flocdc.toml convert3 --corner typ_cold_low` on commit 2f8541b) and read 872 / 1891 /
2911, a midpoint error of 0.5 LSB against 4 and a span error of 0.439 %. That run had the same
cells as now and the old conversion deck (5 ns steps, trtol 1); with the deck of now the 1.3 pF
conversion there stopped at 208.002 us with 'timestep too small' (the same command on commit
cf5be85), which `signoff/pending` lists. The 1.3 pF conversions of the current bench, started
after 20 us of power-down instead of 200 us (`signoff sim signoff/flocdc.toml current --corner
typ` on commit 2f8541b with START moved), read 1901 with DYN_PD high and 1867 low, the same codes
and the same 15.468 uA as after 200 us.

The conversion deck sets `xtrtol=7` and takes 100 ns steps between 5 ns windows at the CLK edges,
the wakeup deck sets `xtrtol=7`, and the stability deck solves one operating point a case (failure
note on CI time on two cores). In the `.ci/run` of commit d27999d a whole conversion took 1,127 to
1,287 s of CPU with the other benches sharing the 8 cores, and the whole run 2,562 s of wall
time; the `.ci/run` of commit 7389ef4, with the same decks, had taken 4,166 s here and 4,596 s on
the project's CI, with 1,858 to 2,148 s of CPU a conversion. The `.ci/run` of commit d27999d
timed here under `taskset -c 0,1` (clean clone, empty HOME, `timeout 7200`) was cut at 120
minutes: it had ended int1's configuration (SIGNOFF OPEN, in about 10 minutes), convert3 at all
three corners and the current bench, and was in the wakeup and powerdown benches, with
stability, gain, drift, comparator, phases, mismatch, start-up, logic and flow still to run. So
this machine's two cores need more than 120 minutes for the run. These figures are in
`signoff/pending`.

## Running it

The project needs the IHP SG13G2 kit under `$PDK_ROOT`, ngspice 45 with d_cosim and its Icarus
interface (`ivlng`), Icarus Verilog 13, Python 3 with NumPy, a Python with KLayout's `pya` module
named by `$PYTHON_EXE` (for the layout script), OpenROAD-flow-scripts with the ihp-sg13g2
platform in the folder that `$FLOW_HOME` names (for the controller's flow), and `signoff`, the
project's sign-off tool. The system Python refuses `pip install`, so NumPy comes from the
distribution:

    sudo apt-get install python3-numpy

`.ci/run` does exactly that (it installs `make`, `git` and `python3-numpy` where they are
missing), checks that the EDA tools, the kit and `$PYTHON_EXE` are there, builds the controller
from source and runs `make test`, which draws the layout first. Only the last line of
`signoff run`, SIGNOFF PASS, is a sign-off; SIGNOFF OPEN means that everything that failed is on
the list in `signoff/pending`.

    make convert3    # three-point conversion at typical, prints the three codes
    make test        # Python tests, then signoff run on every configuration in signoff/, side by side

`make unit` runs the Python tests alone, in a few seconds. `make sim BENCH=wakeup CORNER=slow`
runs one bench at one corner while designing, and `make crossings` runs the short block benches
at the crossings of the ranges (see below). `make layout` draws integrator 1 into
`build/gds/int1.gds` in a few seconds, and `signoff run signoff/int1.toml` judges it on its own
(see "Integrator 1 layout" in `doc/`).

### Whole-circuit conversions

convert3 and current are command benches. Each writes one deck a conversion from
`benches/conversion.sp` (Cx and DYN_PD set per run), runs them as separate ngspice processes at
once, each in its own folder with one thread, and decodes every bitstream with `flocdc.decode`.
A conversion fails the bench when the decoded code differs from the controller's CODE read while
DONE is high, when ngspice reports an error, or when its table is missing or garbled. START rises
after 200 us of power-down, with the clock running from 1 us as it does on the chip, so every
conversion starts from the levels that the macro holds however long it sleeps. ngspice takes each
CLK edge in steps of at most 5 ns, set by a mark source in the deck whose breakpoints fall every
5 ns from 10 ns before to 120 ns after the edge, and the rest in steps of up to 100 ns. The deck
sets `xtrtol=7`, because ngspice otherwise lowers its truncation tolerance to 1 as soon as XSPICE
devices are in the circuit.

| bench | conversions | figures |
| --- | --- | --- |
| convert3 | 1.0, 1.3 and 1.6 pF, DYN_PD high | code_1p0, code_1p3, code_1p6, midpoint_error_lsb, span_error_pct, cpu_s_1p0, cpu_s_1p3, cpu_s_1p6 |
| current | 1.3 pF with DYN_PD high and low | idd_ua, idd_off_ua, pd_ratio, code_on, code_off, dynpd_code_delta_lsb, cpu_s_on, cpu_s_off |

The supply current is averaged from the CLK rising edge that samples START to the one that ends
the DONE cycle, so it holds the three wake cycles, the 128 conversion cycles and DONE.

### Crossings

Before the corners count as closed, each block's shortest bench runs once at the crossings of
the specification's ranges: slow and cold (the slow corner), fast and hot at 1.08 V, and the
passives against the transistors (ss devices with bcs resistors and capacitors, ff devices with
wcs). `crossings/flocdc.toml` includes the sign-off configuration and adds those corners, and sits
outside `signoff/` so that CI does not run it. `make crossings` runs the comparator, phases,
gain, startup and powerdown benches there and writes `doc/crossings.md`, failures too. Its last
run was on commit d8badbc, whose reverted wake circuits are off in all of these benches. The
comparator, the phase generator (20.46 ns of non-overlap at worst, ss devices with bcs
passives), the bias start-up and the power-down current (78.96 nA at worst, ff devices at 1.32 V
and 85 C with wcs passives) met their rows at every crossing. The OTA gain rows, already open at
the three corners, fall to 32.8 dB (OTA1) and 31.5 dB (OTA2) with ff devices at 1.08 V and
85 C, and with ss devices and bcs passives one OTA1 level of the gain bench found no operating
point. Both are on the pending list.

### Controller

`make logic` runs the controller's testbench and reset test in Icarus (`tb/run_logic.sh`), which
signoff runs as the `logic` bench with no corners. The testbench keeps its own cycle model of the
sequence and the decimator, and compares all seven outputs just after every CLK rising edge and
again just before the next. Its cases are all-zero and all-one streams, 64 random streams from a
fixed seed, START held and pulsed, RST_N in the wake, in the conversion and in the DONE cycle, a
second START before DONE, and one conversion for every S from 0 to 8256, so the rounding of the
code is checked at every value. It prints `failures`. The reset test asserts RST_N across a
rising edge with the comparator's bit unknown and prints `unknown_outputs`, the output bits still
X or Z afterwards. The planted logic fault loads the code and DONE one cycle early, from 127 bits.

`make flow` takes the controller through the stock OpenROAD-flow-scripts flow for ihp-sg13g2
(`flow/run.sh` on `flow/config.mk`, two cores, results in `build/flow`), and the `flow` bench
reads `setup_slack_ns` and `hold_slack_ns` from the flow's `6_finish.rpt` and `route_violations`
from its `5_route_drc.rpt`, worst over the slow and fast Liberty corners that the flow times in
one session. The clock is 2000 ns with a 5% derate. The port budgets count from the mean clock
arrival at the registers:

| ports | delay, max / min | reason |
| --- | --- | --- |
| start, dyn_pd, rst_n | 1990 / 1 ns | launched by the tag on CLK rising; START may come from 10 ns before the sampling edge to 1 ns after it |
| bit_in | 1100 / 1000 ns | the comparator strobes as CLK falls, decides within 30 ns at slow and holds the bit until the next fall |
| en, rsti, run, dynpd | 1000 / 0 ns | must settle while CLK is high, because RSTI gates CLK and the phases use the others from the CLK fall |
| code, done, bs | 1000 / 0 ns | the tag reads them on the next rising edge |
| start, rst_n to en | 20 ns, no hold check | the bias starts from START itself, through gates |

The budgets need the built clock tree, so `flow/post_cts.tcl` reads the SDC again after the tree
and repairs setup and hold there. The core is 160 um square inside a 200 um die (774 cells, 37%
full), because a 110 um core was 79% full and did not route.

## Layout of the repository

| folder | contents |
| --- | --- |
| `cells/` | one SPICE subcircuit per block, sizes explained beside the devices |
| `rtl/` | the controller |
| `tb/` | the controller's testbench and reset test |
| `flow/` | the controller's OpenROAD flow: script, configuration, SDC and hooks |
| `benches/` | ngspice decks and their post-processing |
| `crossings/` | the crossing corners and the script that runs them |
| `flocdc/` | Python product code: decoder, flow report reader, endpoint fit, transient reader, conversion runs, settling time, ideal loop |
| `tests/` | unit tests, with their inputs in `tests/cases/` |
| `layout/` | the KLayout script that draws integrator 1, and the one that draws its picture |
| `signoff/` | the signoff configuration, the locked limits and the pending list |
| `doc/` | the design review table and the design failures met so far |
