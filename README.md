# Dablin

Dablin is a 2.4 GHz linear power-amplifier driver on IHP SG13G2. A thin-oxide common-source
driver (sg13_lv_nmos) feeds a thick-oxide cascode output stage (sg13_hv_nmos), which drives 50 ohm
through an off-core L-match. Its IMD3 comes from gm3 cancellation between the two stages: the
driver is biased where its gm3 is positive and the output stage where its gm3 is negative, so the
driver's third-order current, amplified by the output stage, cancels the output stage's own.

Each stage takes its gate bias from a mirror fed by a self-biased Vgs/R reference on rppd and
trimmed by four static pins. Each trim finger's gate is switched: a thick-oxide pass joins it to
the mirror while its bit is high, and a pull-down holds it at vss while the bit is low, so no node
of the mirror floats. A trim buffer outside the drawn core gives each pin's complement and shifts
the pin onto a rail under vdd33 for the passes. A replica of each stage senses its quiescent
current, and an 8:1 transmission-gate mux in sg13_hv brings the biases and sense voltages to one
DC test pin. The cascode gate carries RF, so the mux's channel 4 and the output sense read it
through a 2 kohm, 2 pF low-pass (vcasdc), and the mux's gate rail is its own tap under vdd33. A
small SystemVerilog controller selects the channel over a test clock and data line, so a
production tester can sort parts and set the trim without RF equipment: a rule sets both trim
codes from one DC reading of each part (bench/trim_rule.py, and the datasheet's Test access).

The driver (320 um, about 4.83 mA at the fixed trim code 6) drives M2's gate through a high-pass L-section
that steps its swing up about 2.4 times. Its drain is fed from vdd12 through 18.5 ohm of rppd with
its own 80 pF return (ip/dablin.spice), a drop of about 80 mV at rest that grows to about 0.4 V
with the driver's average current 3 dB past compression. That keeps the thin-oxide drain within
1.8 V and its gate-drain voltage within the kit's 1.65 V at every corner and crossing, up to
P1dB + 3 dB of input; no higher drive is rated. The cascode
gate sits a fixed 0.46 V under vdd33 (ip/cas_bias.spice): at 3.0 V that is M3's Vgs, M2's Vdsat
and the 0.6 V that mid loses at the current crest, and at 3.6 V it keeps M3's gate-drain voltage
near its rating. The driver, the cascode pair and both mirrors with their trim fingers, passes and
pull-downs form dablin_core, which is drawn by layout/core.py and simulated from its extraction in
the benches. Everything else (coils, capacitors, references, senses, trim buffer, mux) stays
schematic.

## Block diagram

```
       vdd12 -Rdd1-+- Cdd1 (80 pF)                      vdd33 (choke L3)
                   |                                       |
rfin --Cin/Lin--+--L1/Cd1--d1--Cs--+--[M2 hv CS]-mid-[M3 hv CG]--+--Cout-- rfout (50 ohm)
  (50 ohm)      |  [M1 lv CS]      L2/Rd2 (step-up)      | vcas    snubber
             Rfeed1                |                [cas_bias: vdd33 - 0.46 V]
                |               Rfeed2
             [MB1 ~1:13]        [MB2 1:50]    dablin_core (drawn): M1, M2, M3, MB1, MB2, trim
                ^ iref1            ^ iref2    vcas --2k/2p--> vcasdc
         [bias_ref]           [bias_ref]      trim_d[3:0], trim_o[3:0] -> [trim_buffer] -> fingers
         [sense_drv] vs1      [sense_out] vs2  [sense_cal] vcal
            vg1, vg2, vs1, vs2, vcasdc, vss, vcal --> [testmux 8:1, hv TG] --> tp (tester)
                                                  ^ sel[7:0]
                             [tac: shift register, framer, decoder] <- tck, tdi, trst_n
```

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| rfin | in | 50 ohm, AC-coupled | RF input |
| rfout | out | 50 ohm through the L-match | RF output |
| vdd12 | supply | 1.08-1.32 V | driver, controller, senses |
| vdd33 | supply | 3.0-3.6 V | output stage, references, mux |
| vss | supply | 0 V | ground |
| trim_d[3:0], trim_o[3:0] | in, static | 1.2 V CMOS | bias trim of the driver and the output stage; a higher code takes current away |
| tck, tdi | in | 1.2 V CMOS, tck up to 10 MHz | test-access clock and data |
| trst_n | in | 1.2 V CMOS, active low | test reset; low in mission mode |
| tp | out | 0 to 3.1 V, DC | test pin, read into 10 Mohm |

The tester pulses trst_n, then clocks one word in on tck's rising edge, MSB first: 0111, an enable
bit and a 3-bit channel. The channels are vg1 (0), vg2 (1), vs1 (2), vs2 (3), vcas (4), vss (5),
reserved (6) and the calibration resistor (7). Any other word and any edge after the eighth idle
the mux, so a frame that lost or gained edges settles idle or on its own channel. On the way it
can pass another channel for one tck period, so the tester reads tp only after the frame.

The stage currents are read through the calibration resistor. The tester forces 30 uA into tp
with code 7 and then code 5 selected, and takes the difference of the two readings as the unit
resistance R. Then the driver current is 5 vs1/R and the output-stage current 25 vs2/R.

## Results

Figures are from the CI rehearsal of commit 920ec1b (.ci/run in a fresh clone with an empty HOME
and PATH holding only the system's folders, 2026-12-25): `signoff run signoff/dablin.toml` at the
five corners of the specification (tt; ss at 85 and -40 C with 1.08/3.0 V; ff at -40 and 85 C
with 1.32/3.6 V), the fixed trim codes 6 for the driver and 8 for the output stage, except the
two rows of the tester's rule, which run at the codes that the rule sets; those two rows come
from the rule as refitted with the input match's bound (signoff sim of trimread and trimrule at
e8a6381, extracted core). Every bench runs one
circuit: dablin_core from its extraction (C only), with the drawn gate straps' resistance beside
it and the rest of the chain as schematic. The only figure that comes from the model is the
model's own agreement with the transistors. signoff/core.toml ended SIGNOFF PASS; in
signoff/dablin.toml 48 of 49 rows were met, and model_imd3 missed at ff_hot (3.23 dB against
3 dB) and stands on the pending list. doc/datasheet.md has the same tables with the curves and
the per-corner figures.

| Row | Limit | Worst | Corner | Source | Status |
|---|---|---|---|---|---|
| S21 at 2.4 GHz | at least 16 dB | 22.19 dB | ss_hot | extracted core | met |
| Output P1dB | at least 10 dBm | 12.76 dBm | ss_hot | extracted core | met |
| IMD3, 2 dBm per tone | at most -30 dBc | -46.00 dBc | ss_cold | extracted core | met |
| IMD3 over 10 mismatch seeds | at most -30 dBc | -49.17 dBc | tt, seed 1 | extracted core | met |
| S11, 2.3-2.5 GHz | at most -8 dB | -11.06 dB | ss_cold | extracted core | met |
| Rollett K, 0.1-10 GHz | above 1 | 3.17 | ff_cold | extracted core | met |
| Test-pin error | at most 10 mV | 2.97 mV | ff_hot | extracted core | met |
| S21 shift on select | under 0.2 dB | 0.0017 dB | ss_hot | extracted core | met |
| Stage-current shift on select | under 1% | 0.031 % | ss_hot | extracted core | met |
| Quiescent power | at most 90 mW (tt) | 87.86 mW | tt | extracted core | met |
| Start-up of both references | at least 90% | 100 % | ss_cold | extracted core | met |
| Whole chain from power-up, tt | at least 16 dB | 24.50 dB | tt | extracted core | met |
| Whole chain from power-up | at least 16 dB | 22.28 dB | ss_hot | extracted core | met |
| PAE at P1dB (stretch) | at least 20% | 20.20 % | ss_hot | extracted core | met |
| IMD3 (stretch) | at most -35 dBc | -46.00 dBc | ss_cold | extracted core | met |
| Model IMD3 against transistors | within 3 dB | **3.23 dB** | ff_hot | model from its blocks against extracted core | **missed, pending** |
| Controller bench, failed checks | 0 | 0 | tt | Icarus | met |
| Controller reset test, unknown outputs | 0 | 0 | tt | Icarus | met |
| Controller flow violations | 0 | 0 | tt | stock OpenROAD flow | met |
| Controller setup / hold slack, 5% derate | at least 0 ns | 48.51 / 0.098 ns | slow / fast | OpenSTA on the routed netlist | met |

The project's own rows (same run):

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| Peak hv Vds at P1dB + 3 dB | at most 4.8 V | 3.76 V | ff_cold | met |
| Peak hv \|Vgd\| at P1dB + 3 dB | at most 3.3 V | 2.98 V | ff_cold | met |
| Peak hv \|Vgs\| at P1dB + 3 dB | at most 3.3 V | 2.32 V | ss_hot | met |
| Peak driver Vds at P1dB + 3 dB | at most 1.8 V | 1.385 V | ff_hot | met |
| Peak driver \|Vgs\| at P1dB + 3 dB | at most 1.32 V | 1.00 V | ss_hot | met |
| Peak driver \|Vgd\| at P1dB + 3 dB | at most 1.65 V | 1.440 V | ff_hot | met |
| Test mux, largest terminal voltage at P1dB + 3 dB | at most 3.3 V | 3.121 V | ff_hot | met |
| mid over M2's Vdsat at the two-tone envelope | at least 0.1 V | 0.28 V | ss_hot | met |
| Test mux's gate rail | at most 3.3 V | 3.131 V | ff_hot | met |
| Test mux's gate rail, vdd12 at 1.08 V | at most 3.3 V | 3.131 V | ff_hot vdd=1.08 | met |
| Test mux's transmission-gate gates | at most 3.3 V | 3.141 V | ff_hot | met |
| Test mux's transmission-gate gates, vdd12 at 1.08 V | at most 3.3 V | 3.141 V | ff_hot vdd=1.08 | met |
| Test-pin error at output codes 0 and 15 | at most 10 mV | 3.03 mV | ff_hot, code 0 | met |
| Test mux's gate rail at output codes 0 and 15 | at most 3.3 V | 3.189 V | ff_hot, code 15 | met |
| Test mux's gates at output codes 0 and 15 | at most 3.3 V | 3.202 V | ff_hot, code 15 | met |
| Mux pass-device drive, vdd12 at 0 V, vdd33 settled | at most 0.3 V | 0.19 mV | ff_cold | met |
| Output-stage current | at least 18 mA | 18.86 mA | ss_cold | met |
| Output-stage current, 10 mismatch seeds | at least 18 mA | 18.07 mA | ss_cold, seed 8 | met |
| Driver trim steps | at least 0.25 LSB | 0.42 LSB | ss_cold | met |
| Output-stage trim steps | at least 0.25 LSB | 0.67 LSB | ss_cold | met |
| Output-stage current at the tester rule's codes | at least 18 mA | 21.36 mA | ff_hot | met |
| IMD3 at the tester rule's codes, 2 dBm per tone | at most -45 dBc | -48.47 dBc | ss_cold | met |
| Calibrated stage currents | at most 5% | 1.51 % | ff_cold | met |
| Calibrated stage currents, 10 mismatch seeds | at most 5% | 2.98 % | tt, seed 1 | met |
| Replica drain against its stage | at most 100 mV | 36.2 mV | ff_hot | met |
| Schematic against extraction, S21 at tt | within 0.5 dB | 0.0055 dB | tt | met |
| Schematic against extraction, S11 at tt | within 1 dB | 0.0699 dB | tt | met |
| Coil Q, lowest / highest | 9.5-10.5 | 10.0 | tt | met |
| Choke DC resistance | at most 2.5 ohm | 1.35 ohm | tt | met |

IMD3 at 2 dBm per tone per corner with the former driver range at its fixed code 14 (CI
rehearsal of a183316) and with the re-centred range at code 6 now: tt -48.09 and -50.30 dBc, ss_hot -53.72
and -46.86, ss_cold -44.18 and -46.00, ff_cold -47.70 and -52.02, ff_hot -59.64 and -59.01; over
the mismatch seeds -47.06 and -49.17 dBc worst. At the codes that the tester's rule sets from
each part's DC reading, taken at the corner's own temperature and supplies (row trimrule_imd3,
signoff sim at e8a6381): tt -54.35, ss_hot -53.28, ss_cold -48.47, ff_cold -57.04 and ff_hot
-58.62 dBc.

The tester's rule (bench/trim_rule.py) reads the part at the fixed codes and sets both. The
output code holds the output stage's inferred current at its tt reading, 21.57 mA; trimread then
runs the part at the rule's codes, and its row reads 21.36-21.63 mA at the five corners, where
the fixed code 8 gives 18.86-23.88 mA (signoff sim at e8a6381). The driver code is
round(44.10 vg2 / V - 32.97 vg1 / V - 31.97), a line in the two mirrors' gate biases fitted on
the model at every driver code at the five corners and seven crossings (`make trim-rule`,
bench/trim_rule.toml), and it is never set under 3: a lower code detunes the input match, and
with fast transistors, cold, and wcs passives S11 passes -8 dB there. The rulesparam bench
(tools/crossings.toml) reads each part at its corner and at 27 C with nominal supplies and runs
S-parameters at the codes of each reading: S11 -8.36 dB at worst (ff_cold_wcs), K at least 2.97,
at the five corners and seven crossings (doc/crossings.md). With rppd at bcs alone, quiescent
power at the rule's codes is 89.86 mW, against 99.85 mW at the fixed codes. `make
trim-record`, which compares the rule with the best code at the corners, crossings and ten
mismatch samples, is built but has not been run (signoff/pending).

The stress rows come from p1db, each device's peak interpolated at exactly P1dB + 3 dB of input
between the two steps that bracket it (extracted core); the hv gate limit of 3.3 V is the kit's
(process specification, sections 2.4 and 2.5) and the lv gate-drain limit of 1.65 V too
(sections 2.1-2.6). The mux's figure is the largest gate-drain, gate-source, drain-source or
gate-body voltage of any of its MOS devices, read from every node that they touch; it is channel 4's
idle pass nmos at DC, since vcasdc carries about 20 mV of the cascode gate's RF. The imd3 bench
also prints the gain change between its two windows, the sign of the residual cubic: -0.050 to
+0.020 dB at the five corners at code 6. p1db at
the seven corner crossings (doc/crossings.md, on the drain feed and low-pass of this circuit,
before the trim cells and the mux's own rail) puts the driver's gate-drain peak at 1.480 V and
its drain at 1.478 V at worst (ff_cold_wcs), and PAE at ss_hot_bcs at 19.24% against the stretch
row's 20%; that miss and `make crossings` on the final circuit stay in signoff/pending.

One circuit. The schematic writes every RF finger as its own instance, as the layout connects it,
so the kit's per-instance gate-resistance offset (40 ohm for sg13_lv_nmos with rfmode=1, 35 ohm
for sg13_hv_nmos) comes to 0.5, 0.35 and 0.18 ohm over M1's 80, M2's 100 and M3's 200 fingers
in both views, and the drawn Metal1 gate straps add 2.15, 4.36 and 8.71 ohm beside the core in
both views (doc/failures.md). The views bench reads S21 24.433/24.427 dB and S11 -13.55/-13.58 dB
(schematic/extraction) at tt in the CI rehearsal. `make imd3-schematic` was last run before this
circuit (tt, code 14/8, 9 ohm drain feed): IMD3 -45.556 dBc on the schematic against -45.527 dBc
on the extraction.

The model (model/chain.py) is built from its blocks alone. The chain is cut between the
interstage and the output stage's gate strap. The driver's deck runs the source, input match,
driver and interstage with the cut loaded as the output stage loads it, and the output stage's
deck drives the cut from the interstage's Thevenin source into the output match and 50 ohm.
Each stage is a seventh-order polynomial from a DC sweep of its gate in its own deck, the stages
are joined by transfer functions from the two decks' AC runs on a 20 MHz grid, and each stage adds
an odd envelope term (b3 to b9) with complex coefficients, fitted to a single tone of its own
deck, for what acts only at RF; the driver also carries an even term from its block's second
harmonic. No run of the whole chain enters the fit. From DC sweeps alone the model read 9 to 14 dB
too much IMD3 (doc/failures.md). The model bench runs its block runs, two at a time, beside its
own two-tone transistor run. In the CI rehearsal of 920ec1b (extracted core, codes 6/8) the model
read, against the transistors, -49.05/-50.30 dBc at tt, -47.45/-46.86 at ss_hot, -45.39/-46.00 at
ss_cold, -51.21/-52.02 at ff_cold and -62.24/-59.01 at ff_hot: within 0.60-1.25 dB at four
corners and 3.23 dB off at ff_hot, over the row's 3 dB. There the transistors' IMD3 is flat with
drive (-58.64 and -59.51 dBc at the bench's two windows), and the model puts a null near 2 dBm
per tone; read at the windows' two drives as the bench reads, it gives -58.08 dBc. At -59 dBc the
products are about 0.1% of the tones. The row is on the pending list; with the former driver range
at code 14 the model read within 0.42-2.00 dB (CI rehearsal of a183316).

`make model-check` compares the model with the imd3 bench's transistor run at points that no
fit saw (doc/records/model_check.csv, at 73018d6, extracted core, model minus transistor). Its
codes are those of the former driver range; it has not been made again on the re-centred one
(signoff/pending):

| Corner | Point | Blocks rerun at the point | Envelope terms kept from 14/8 |
|---|---|---|---|
| tt | codes 14/8, 5 dBm per tone | -1.38 dB | -1.38 dB |
| tt | codes 5/8, 2 dBm | +1.20 dB | -0.38 dB |
| tt | codes 10/8, 2 dBm | +1.13 dB | +0.44 dB |
| ss_hot | codes 14/8, 5 dBm per tone | +1.02 dB | +1.02 dB |
| ss_hot | codes 5/8, 2 dBm | -0.43 dB | +0.43 dB |
| ss_hot | codes 10/8, 2 dBm | -1.11 dB | -0.42 dB | The long records in doc/records were made on the
schematic before these changes (`make model-records`, pending).

The two-tone run uses tones at 2.40 and 2.42 GHz, both inside the 2.400-2.4835 GHz band, so one
coherent window is 50 ns; it settles 25 ns after the start and 20 ns after the level step and
ends at 145 ns. `make twotone-record` (doc/records/twotone_windows.csv, commit e8072a4, the
circuit before the drain feed changed) holds it against 100 ns windows on the same tones, 0.020 dB
apart at tt and 0.052 dB at ss_hot, and against the earlier 2.39/2.41 GHz run, 0.15 dB at tt and
1.35 dB at ss_hot, where IMD3 sits near a null and moves with any detail. One run takes 450 s of
CPU at tt against 696 s. The two tones of a run stand 0.14-0.28 dB apart in output power at the
five corners (tilt_db in the CI run).

The controller's bench (bench/tac_bench.sv) holds rtl/tac.sv to a reference model written from
the protocol over every word, every word pair with one to seven lost or extra tck edges, short
and long frames and a reset at every bit; its reset test starts from unknown inputs. The stock
OpenROAD flow (flow/) routes it on a 100 x 100 um die with 71 cells (doc/tac_layout.png).

signoff/core.toml signs off the drawn core alone: no DRC violation, LVS match (406 devices and
25 ports), and its two mirror ratios at code 8 on the extracted core (driver 12.08-15.54, output
47.51-53.56 over the corners), in the CI run of 09d2b42. The planted faults are each caught: a
layout fault (the trim passes' source bars drawn in Metal1 alone, so no pass reaches its mirror)
by lvs in core.toml; in dablin.toml a circuit fault (two output trim
bits swapped) by trim_o_steps, a circuit fault that moves the model's interstage gain (the
coupling capacitor Cs at a tenth of its size, S21 6.76 dB at ss_hot in the CI run of e1972a7) by s21, and a logic fault
(the header compared one bit short) by logic_bench.

![dablin_core](doc/core_layout.png)

doc/gm_vgs.png shows gm1, gm2 and gm3 against Vgs for both devices at -40, 27 and 85 C, with the
stage currents of the iq bench marked: the driver sits where gm3 is positive and the output stage
where it is negative. doc/design_review.rst keeps the review of the plan and of the first chain,
doc/crossings.md the corner crossings, and doc/failures.md the design failures met on the way.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (it is not
part of this repository). `signoff run signoff/dablin.toml` simulates every bench at every corner
and holds each figure to the specification, and `signoff run signoff/core.toml` checks the drawn
core (DRC, LVS, extraction and its own rows); CI runs both. The last line is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which
CI prints.

## Use

| Command | What it does |
|---|---|
| `make` | builds the controller and runs the chain and imd3 benches at tt |
| `make venv` | the Python packages of requirements.txt in build/venv, which every target puts first on PATH |
| `make test` | builds the controller and runs the tests of the measurement and sizing code |
| `make sizing` | iq at tt and three temperatures, the gm sweep, build/sizing tables and doc/gm_vgs.png |
| `make trim` | two-tone runs at driver codes 5-7 at the five corners; writes the code of lowest worst IMD3 into ip/trim.spice |
| `make trim-rule` | the model at every driver code at the five corners and seven crossings from the tester's reading; fits the tester's driver rule into bench/trim_rule.toml |
| `make trim-record` | IMD3 at the fixed codes, the rule's codes and the best code near them at the corners and crossings, and over ten mismatch samples at tt (doc/records/trim_record.csv) |
| `make model-records` | the model's long records at five corners: doc/records/*.csv and their plots |
| `make model-check` | the model against the transistors at tt and ss_hot at points no fit saw (doc/records/model_check.csv) |
| `make logic` | the controller's self-checking bench and reset test in Icarus |
| `make flow` | the controller through the stock OpenROAD flow, then its timing and checks (build/flow) |
| `make words` | rewrites the tester's word files bench/tester_*.spice from bench/tester.py |
| `make layout` | draws dablin_core into build/gds/dablin_core.gds from the sizes in ip/ |
| `make layout-picture` | doc/core_layout.png from the drawn core |
| `make crossings` | the shortest bench of each block, p1db and imd3 at the seven corner crossings; the tester's rule at tt with rppd at either end; S-parameters at the rule's codes at the five corners and seven crossings (doc/crossings.md) |
| `make imd3-schematic` | imd3 at tt on the core's schematic and on its extraction, side by side |
| `make twotone-record` | the imd3 bench's two-tone run against 100 ns windows and the earlier 2.39/2.41 GHz tones at tt and ss_hot (doc/records/twotone_windows.csv) |
| `make ci` | the CI script, .ci/run |

The tools needed are ngspice (45), Icarus Verilog, Magic and Netgen (for signoff's LVS and
extraction), KLayout's Python module (for the kit's PCells), OpenROAD, Yosys and the stock
OpenROAD-flow-scripts under FLOW_HOME (for the controller's flow), the IHP SG13G2 kit under
PDK_ROOT and Python 3 with its venv module. .ci/run installs what is missing from Debian, and
`make venv` installs the packages in requirements.txt from PyPI into build/venv, since a
distribution's own python3 may refuse pip outside a virtual environment. .ci/run puts
build/venv/bin first on PATH, so the scripts that signoff starts run there too.

| Folder | Contents |
|---|---|
| ip/ | one subcircuit a file; ip/trim.spice is generated by `make trim` |
| rtl/ | the test-access controller |
| bench/ | ngspice decks, the scripts of the command benches, the controller's SystemVerilog benches and the tester's word generator |
| meas/ | raw-file reader, spectra, two-tone and compression measurements |
| sizing/ | gm/ID sweep and plot |
| layout/ | the core's layout script, its netlist reader and picture |
| signoff/ | the two configurations, the copy of the locked limits, the pending list |
| model/ | the chain model (model/chain.py) and its block simulations (model/blocks.py) |
| flow/ | the controller's flow configuration, constraints and timing script |
| tools/ | trim search, corner crossings, the model's records and the datasheet's plots |
| tests/ | pytest tests; tests/cases holds inputs written here, tests/faults the planted faults |

## Cost

The CI rehearsal of d7fdde1 (fresh clone, empty HOME, PATH holding only the system's folders,
8 cores, nothing else running; 2026-12-26) ended exit 0 in 5758 s (96 minutes): signoff/core.toml
SIGNOFF PASS, the spec check of signoff/dablin.toml 5132 s with 48 of 49 rows met and
model_imd3 open on the pending list (SIGNOFF OPEN), and its four faults caught in 550 s. It ran
the same benches as the rehearsal of 72b5f1a (exit 0 in 4547 s, spec check 4067 s, faults
423 s), but every run took longer: model 1613-1803 s, p1db 636-911 s, trimrule 824-928 s, imd3
573-683 s, read from the run folders' file times. The times below are those of 920ec1b, whose
spec check took 4032 s. The tester's benches add five trimrule runs (586-615 s each: the reading,
then a two-tone run) and five trimread runs (113-207 s), and the fault of the tester's rule runs
trimread at the five corners again. The model bench's block runs took 1234-1339 s beside its
transistor run, against 791-1000 s in the CI run of 09d2b42, and set the run's tail. signoff
starts its runs in the order of the rows, so the runs of the last rows set the tail. report.json
gives only each check's total, so the time of each run below is read from the file times of its
run folder, with up to eight runs side by side.

| Bench | Time of one run (CI rehearsal of 920ec1b) |
|---|---|
| model (extracted core: block runs and single tone beside the two-tone transient) | 1234-1339 s |
| p1db (extracted core) | 515-763 s |
| select (extracted core, one ngspice run a channel) | 548-645 s |
| trimrule (the tester's reading, then a two-tone run at the rule's codes) | 586-615 s |
| imd3 (extracted core, corners and mismatch samples) | 486-569 s |
| biastrim | 328-688 s |
| startup | 218-269 s |
| trimread (the tester's reading, then a DC run at the rule's codes) | 113-207 s |
| chain | 112-208 s |
| testpin (five corners, and codes 0 and 15 at two) | 133-147 s |
| sensecal | 60-72 s |
| views (tt), flow, logic | 52 s, 59 s, 75 s |
| iq, refcheck, sparam, coil | 42 s or less |
