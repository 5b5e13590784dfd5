# Dablin

Dablin is a 2.4 GHz linear power-amplifier driver on IHP SG13G2. A thin-oxide common-source
driver (sg13_lv_nmos) feeds a thick-oxide cascode output stage (sg13_hv_nmos), which drives 50 ohm
through an off-core L-match. Its IMD3 comes from gm3 cancellation between the two stages: the
driver is biased where its gm3 is positive and the output stage where its gm3 is negative, so the
driver's third-order current, amplified by the output stage, cancels the output stage's own.

Each stage takes its gate bias from a mirror fed by a self-biased Vgs/R reference on rppd and
trimmed by four static pins. A replica of each stage senses its quiescent current, and an 8:1
transmission-gate mux in sg13_hv brings the biases and sense voltages to one DC test pin. A small
SystemVerilog controller selects the channel over a test clock and data line, so a production
tester can sort parts and set the trim without RF equipment.

The driver (320 um, about 4.6 mA) drives M2's gate through a high-pass L-section that steps
its swing up about 2.4 times, so the thin-oxide drain stays within 1.8 V even 3 dB past
compression. The cascode gate sits a fixed 0.46 V under vdd33 (ip/cas_bias.spice): at 3.0 V
that is M3's Vgs, M2's Vdsat and the 0.6 V that mid loses at the current crest, and at 3.6 V it
keeps M3's gate-drain voltage near its rating. The driver, the cascode pair and both mirrors
with their trim fingers form dablin_core, which is drawn by layout/core.py and simulated from its
extraction in the benches. Everything else (coils, capacitors, references, senses, mux) stays
schematic.

## Block diagram

```
                 vdd12                                  vdd33 (choke L3)
                   |                                       |
rfin --Cin/Lin--+--L1/Cd1--d1--Cs--+--[M2 hv CS]-mid-[M3 hv CG]--+--Cout-- rfout (50 ohm)
  (50 ohm)      |  [M1 lv CS]      L2/Rd2 (step-up)      | vcas    snubber
             Rfeed1                |                [cas_bias: vdd33 - 0.46 V]
                |               Rfeed2
             [MB1 1:10]         [MB2 1:50]    dablin_core (drawn): M1, M2, M3, MB1, MB2, trim
                ^ iref1            ^ iref2
         [bias_ref]           [bias_ref]      trim_d[3:0], trim_o[3:0] -> mirror fingers
         [sense_drv] vs1      [sense_out] vs2  [sense_cal] vcal
            vg1, vg2, vs1, vs2, vcas, vss, vcal --> [testmux 8:1, hv TG] --> tp (tester)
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
reserved (6) and the calibration resistor (7). Any other word, a ninth edge or a lost edge idles
the mux.

The stage currents are read through the calibration resistor. The tester forces 30 uA into tp
with code 7 and then code 5 selected, and takes the difference of the two readings as the unit
resistance R. Then the driver current is 5 vs1/R and the output-stage current 25 vs2/R.

## Results

Figures are from the CI run of commit ad61da9 (.ci/run in a fresh clone, 2026-12-22):
`signoff run signoff/dablin.toml` on the schematic with estimated wire loads, at the five
corners of the specification (tt; ss at 85 and -40 C with 1.08/3.0 V; ff at -40 and 85 C with
1.32/3.6 V), trim code 6 for the driver and 8 for the output stage. No figure here comes from an extracted layout or from the model yet.

| Row | Limit | Worst | Corner | Status |
|---|---|---|---|---|
| S21 at 2.4 GHz | at least 16 dB | 18.67 dB | ss_hot | met, schematic |
| Output P1dB | at least 10 dBm | 9.77 dBm | ss_hot | missed, schematic (pending) |
| IMD3, 2 dBm per tone | at most -30 dBc | -31.60 dBc | ss_hot | met, schematic |
| IMD3 over 10 mismatch seeds | at most -30 dBc | -40.73 dBc | tt, seed 4 | met, schematic |
| S11, 2.3-2.5 GHz | at most -8 dB | -9.30 dB | ff_hot | met, schematic |
| Rollett K, 0.1-10 GHz | above 1 | 11.50 | ff_cold | met, schematic |
| Test-pin error | at most 10 mV | 3.74 mV | ss_hot | met, schematic |
| S21 shift on select | under 0.2 dB | 0.0016 dB | ss_hot | met, schematic |
| Stage-current shift on select | under 1% | 0.014% | ss_hot | met, schematic |
| Quiescent power | at most 90 mW (tt) | 81.91 mW | tt | met, schematic |
| Start-up of both references | at least 90% | 100% | every corner | met, schematic |
| Whole chain from power-up, tt | at least 16 dB | 22.53 dB | tt | met, schematic |
| Whole chain from power-up | at least 16 dB | 18.64 dB | ss_hot | met, schematic |
| PAE at P1dB (stretch) | at least 20% | 14.0% | ss_hot | missed, schematic |
| IMD3 (stretch) | at most -35 dBc | -31.60 dBc | ss_hot | missed, schematic |
| Model IMD3 against transistors | within 3 dB | | | not built (pending) |
| Controller bench, reset test, flow | | | | not built (pending) |

The project's own rows hold as well: every coil's Q is 10.0 at 2.4 GHz, the choke's DC resistance
is 1.35 ohm, every trim step lowers its stage's current (smallest step 0.77 LSB in the driver, 0.67
LSB in the output stage), the output stage carries at least 19.65 mA (ss_hot), and the stage
currents inferred through the calibration read within 1.62% of the true ones (ff_cold).

OP1dB misses at ss_hot because the cascode gate, at 0.70 vdd33, leaves M2 too little Vds at its
current peaks there, and the residual cubic turns compressive. The same run shows device stress
over the kit's ratings at P1dB + 3 dB (driver drain 2.53 V at tt and 2.64 V at ff_hot, M3's
|Vgd| 3.92 V at ff_cold). Both are the next work on the corners, and signoff/pending lists them.

doc/gm_vgs.png shows gm1, gm2 and gm3 against Vgs for both devices at -40, 27 and 85 C, with the
stage currents of the iq bench marked: the driver sits where gm3 is positive and the output stage
where it is negative. doc/design_review.rst keeps the review of the plan, and doc/failures.md the
design failures met on the way.

## Sign-off

The project needs `signoff`, the sign-off command installed on the design machines (it is not
part of this repository). `signoff run signoff/dablin.toml` simulates every bench at every corner
and holds each figure to the specification; its last line is the verdict, and only SIGNOFF PASS
is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which
CI prints.

## Use

| Command | What it does |
|---|---|
| `make` | builds the controller and runs the chain and imd3 benches at tt |
| `make test` | builds the controller and runs the tests of the measurement and sizing code |
| `make sizing` | iq at tt and three temperatures, the gm sweep, build/sizing tables and doc/gm_vgs.png |
| `make trim` | the trim search at tt and 27 C; rewrites ip/trim.spice |
| `make crossings` | sensecal at tt with rppd at its wcs and bcs corners |
| `make ci` | the CI script, .ci/run |

The tools needed are ngspice (45), Icarus Verilog, the IHP SG13G2 kit under PDK_ROOT and Python 3
with the packages in requirements.txt, all of which .ci/run installs or checks.

| Folder | Contents |
|---|---|
| ip/ | one subcircuit a file; ip/trim.spice is generated by `make trim` |
| rtl/ | the test-access controller |
| bench/ | ngspice decks and the scripts of the command benches |
| meas/ | raw-file reader, spectra, two-tone and compression measurements |
| sizing/ | gm/ID sweep and plot |
| signoff/ | the configuration, the copy of the locked limits, the pending list |
| tools/ | trim search and corner crossings |
| tests/ | pytest tests; tests/cases holds inputs written here |

## Cost

The CI run of commit ad61da9 took 751 s of wall time on 8 cores: installation and pytest in
under a minute, and `signoff run` 733 s for 11 benches at five corners plus 10 mismatch samples
of imd3. report.json gives only the spec check's total, so the time of each run below is read
from the file times of its run folder (command line written, last file written), with up to
eight runs side by side.

| Bench | Time of one run |
|---|---|
| p1db | 197-300 s |
| select (seven channels, one ngspice run each) | 206-243 s |
| imd3 | 149-215 s at the corners, 171-190 s for the mismatch samples |
| startup | 33-46 s |
| testpin | 24-26 s |
| biastrim | 14-19 s |
| chain | 18-23 s |
| sensecal | 11-12 s |
| iq, sparam, coil | 3 s or less |

One imd3 run was aimed at 3 CPU-minutes. Its slowest corner took 3.6 minutes of wall time here,
while sharing the machine with seven other runs.
