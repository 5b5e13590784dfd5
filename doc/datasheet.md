# Dablin datasheet

Dablin is a 2.4 GHz linear power-amplifier driver for a low-power transceiver, on IHP SG13G2. It
takes a 50 ohm source and drives 50 ohm through an off-core L-match with about 20 dB of gain, and
holds IMD3 under -30 dBc with each output tone at 2 dBm. A thin-oxide common-source driver and a
thick-oxide cascode output stage are biased so that their third-order transconductances have
opposite signs, and the driver's third-order current, amplified by the output stage, cancels the
output stage's own. A DC test pin, steered by a small test-access controller, lets a production
tester read both stages' biases and currents and set the cancellation trim without RF equipment.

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

The stage currents below are the iq bench's at tt (extracted core, CI run of 85e377c).

| Block | Devices | Function |
|---|---|---|
| Driver | sg13_lv_nmos, 80 x 4 um, L 0.13 um, 5.03 mA at code 3 | common source, gm3 > 0 (moderate inversion) |
| Interstage | L1 0.8 nH with 5 pF at the drain, Cs 2.4 pF, L2 1.93 nH | steps the driver's swing up about 2.4 times to M2's gate |
| Output stage | sg13_hv_nmos M2 400 um under M3 800 um, L 0.45 um, 21.4 mA at code 8 | cascode, gm3 < 0 |
| Bias | one self-biased Vgs/R reference on rppd per stage, mirrors 1:10 and 1:50 with four binary trim fingers each | gate biases vg1, vg2 |
| Cascode gate | rppd drop from vdd33 that tracks the stage's current density | vcas = vdd33 - 0.46 V |
| Senses | a replica of each stage (1:10 and 1:25) into four rppd units through a pmos mirror | vs1 = 5 I1 R, vs2 = 25 I2 R |
| Test mux | eight sg13_hv transmission gates with level shifters, idle pull-down | one DC node onto tp |
| Controller | rtl/tac.sv, 71 cells (18 flip-flops) after the stock OpenROAD flow | one word per reset selects a channel |

The coils are lumped models with a Q of 10 at 2.4 GHz (ip/coil.spice) and stay off the drawn
core, as do the matching capacitors.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| rfin | in | 50 ohm, AC-coupled | RF input |
| rfout | out | 50 ohm through the L-match | RF output |
| vdd12 | supply | 1.08-1.32 V | driver, controller, senses |
| vdd33 | supply | 3.0-3.6 V | output stage, references, mux |
| vss | supply | 0 V | ground |
| trim_d[3:0] | in, static | 1.2 V CMOS | driver bias trim; code 0 is about +30% and code 15 about -17% of code 8's current |
| trim_o[3:0] | in, static | 1.2 V CMOS | output-stage bias trim, the same way |
| tck, tdi | in | 1.2 V CMOS, tck up to 10 MHz | test-access clock and data |
| trst_n | in | 1.2 V CMOS, active low | test reset; low in mission mode |
| tp | out | 0 to 3.1 V, DC | test pin, read into 10 Mohm |

## Operating conditions

| Quantity | Range |
|---|---|
| vdd12 | 1.08 to 1.32 V |
| vdd33 | 3.0 to 3.6 V |
| Temperature | -40 to 85 C |
| Source and load | 50 ohm |
| Carrier | 2.3 to 2.5 GHz |
| Trim | set once at tt and 27 C: driver code 3, output-stage code 8 |
| Test clock | up to 10 MHz, 1 ns edges through 50 ohm in the benches |

The five sign-off corners are tt (1.2/3.3 V, 27 C), ss_hot and ss_cold (1.08/3.0 V, 85 and
-40 C) and ff_cold and ff_hot (1.32/3.6 V, -40 and 85 C), with typical passives.

## Characteristics

The figures below come from the CI run of commit 85e377c (`signoff run signoff/dablin.toml` and
`signoff run signoff/core.toml` in a fresh clone), at the five corners with trim codes 3/8. The
source says what was simulated. "Extracted core" means dablin_core from its C-only extraction
with the rest of the chain as schematic, and "schematic" means the whole chain as schematic with
the drawn core's extracted capacitances added as wire loads (bench/core_loads.spice), which is
where the specification judges IMD3. No figure in this table comes from the model, except the
model's own agreement.

| Characteristic | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| S21 at 2.4 GHz | at least 16 dB | 23.96 dB | ss_hot | extracted core |
| Output P1dB at 2.4 GHz | at least 10 dBm | 14.00 dBm | ss_hot | extracted core |
| IMD3, 2 dBm per tone, 2.39/2.41 GHz | at most -30 dBc | -46.61 dBc | tt | schematic |
| IMD3 over 10 mismatch seeds | at most -30 dBc | -42.52 dBc | tt, seed 5 | schematic |
| S11, 2.3-2.5 GHz | at most -8 dB | -8.35 dB | ss_cold | extracted core |
| Rollett K, 0.1-10 GHz | above 1 | 5.69 | ff_cold | extracted core |
| Test-pin error, 10 Mohm load, untrimmed | at most 10 mV | 2.57 mV | ff_hot | extracted core |
| S21 shift with any channel selected | under 0.2 dB | 0.0017 dB | tt | schematic |
| Stage-current shift with any channel selected | under 1% | 0.031% | ss_hot | schematic |
| Quiescent power | at most 90 mW (tt) | 86.76 mW | tt | extracted core |
| Start-up of both references, every ramp and order | at least 90% | 100% | every corner | extracted core |
| Whole IP from power-up with the controller acting, gain | at least 16 dB | 26.13 dB (tt), 24.07 dB | ss_hot | extracted core |
| PAE at P1dB (stretch) | at least 20% | 23.56% | ff_hot | extracted core |
| IMD3 (stretch) | at most -35 dBc | -46.61 dBc | tt | schematic |
| Model IMD3 against the transistors, same corner | within 3 dB | 0.83 dB | tt | model against schematic |
| Controller bench, failed checks | 0 | 0 | | Icarus |
| Controller reset test, unknown outputs | 0 | 0 | | Icarus |
| Controller flow violations | 0 | 0 | | stock OpenROAD flow |
| Controller setup and hold slack, slow and fast, 5% derate | at least 0 ns | 48.51 / 0.098 ns | | OpenSTA, routed |

The project's own rows:

| Characteristic | Limit | Worst | Corner | Source |
|---|---|---|---|---|
| Peak hv Vds, M2 and M3, at P1dB + 3 dB | at most 4.8 V | 3.90 V | ff_hot | extracted core |
| Peak hv \|Vgd\| at P1dB + 3 dB | at most 3.6 V | 3.39 V | ff_hot | extracted core |
| Peak hv \|Vgs\| at P1dB + 3 dB | at most 3.3 V | 2.51 V | ss_hot | extracted core |
| Peak driver Vds at P1dB + 3 dB | at most 1.8 V | 1.72 V | ff_hot | extracted core |
| Peak driver \|Vgs\| at P1dB + 3 dB | at most 1.32 V | 1.01 V | ss_hot | extracted core |
| mid over M2's Vdsat at the two-tone peak envelope (8 dBm) | at least 0.1 V | 0.39 V | ss_hot | extracted core |
| Output-stage current | at least 18 mA | 18.92 mA | ss_cold | extracted core |
| Trim steps, driver / output stage | at least 0.25 LSB | 0.77 / 0.67 LSB | ff_cold / ss_cold | extracted core |
| Stage currents inferred through the calibration | at most 5% | 1.21% | ff_cold | extracted core |
| The same over 10 mismatch seeds | at most 5% | 4.81% | tt, seed 2 | extracted core |
| Replica drain against its stage's drain | at most 100 mV | 36.1 mV | ff_hot | extracted core |
| Coil Q at 2.4 GHz, choke DC resistance | 9.5-10.5, at most 2.5 ohm | 10.0, 1.35 ohm | every corner | coil model |
| Drawn core: DRC, LVS, mirror ratios at code 8 | 0, match, windows | 0, match, 12.08-15.54 and 47.67-53.51 | | extracted core alone |

Per corner, from the same run:

| Corner | S21 (dB) | OP1dB (dBm) | IMD3 (dBc) | Gain change (dB) | Model IMD3 (dBc) | Model error (dB) |
|---|---|---|---|---|---|---|
| tt | 26.04 | 15.33 | -46.61 | +0.0313 | -45.78 | 0.83 |
| ss_hot | 23.96 | 14.00 | -49.11 | -0.0432 | -48.87 | 0.24 |
| ss_cold | 27.19 | 14.57 | -47.97 | +0.0241 | -48.24 | 0.27 |
| ff_cold | 28.30 | 14.91 | -52.78 | +0.0186 | -53.17 | 0.39 |
| ff_hot | 25.41 | 15.05 | -52.45 | -0.0055 | -52.93 | 0.48 |

The gain change is the output's gain between the imd3 bench's two windows, 2 dB of drive apart,
less 2 dB: the sign of the residual cubic, positive when it expands.

## Curves

![S-parameters](datasheet/sparam.png)

S21, S11 and S22 at the five corners and Rollett K, 100 points from 0.1 to 10 GHz (sparam bench,
extracted core, CI run of commit 85e377c).

![Pout and PAE](datasheet/pout_pae.png)

Output power and PAE against the input power delivered, single tone at 2.4 GHz, from the p1db
bench's stepped transient (extracted core, CI run of commit 85e377c). P1dB lies between 14.0 dBm
(ss_hot) and 15.3 dBm out.

![IMD3 and gain against output power](records/imd3_power.png)

IMD3 and gain against output power per tone from the chain model at the five corners, with the
transistor points at tt (six windows of the imd3 bench's transient, schematic) beside them
(`make model-records` at commit c39bb1d). From -7 to 1 dBm the model is within 0.3 dB of the
transistor windows beside it, near 5 dBm it reads 3.0 dB less IMD3, and near 7 dBm, where the
gates swing past the offsets that its polynomials were fitted over (marked x), 1.3 dB less. By
the model, IMD3 reaches -30 dBc near 5.5 dBm per tone at ss_hot and between 6.5 and 8 dBm at the
other corners, as the output approaches compression. Points marked x are extrapolations.

![IMD3 against trim code](records/imd3_trim.png)

IMD3 at 2 dBm per tone from the model against each trim code, with the other code at its nominal
value (`make model-records` at commit c39bb1d; the polynomials are refitted at every code and
the envelope terms are those of codes 3/8). Every code of either trim keeps IMD3 under -40 dBc at
every corner. At ss_cold five of the 31 code points did not converge in DC (driver code 4 and
output codes 0, 5, 12 and 14 with driver code 3) and are in the record as failed.

A tester that trims by DC moves the driver code until the inferred driver current equals its tt
value at code 3 (5.04 mA). The model compares that code with the code of lowest IMD3:

| Corner | Lowest-IMD3 driver code | its IMD3 (dBc) | DC-trim code | its IMD3 (dBc) |
|---|---|---|---|---|
| tt | 0 | -47.83 | 3 | -45.78 |
| ss_hot | 1 | -49.23 | 0 | -49.11 |
| ss_cold | 0 | -52.46 | 0 | -52.46 |
| ff_cold | 0 | -58.48 | 9 | -47.60 |
| ff_hot | 0 | -54.55 | 14 | -47.42 |

## Model

The chain model (model/chain.py) gives gain and two-tone distortion from block simulations at the
corner: a seventh-order polynomial per stage fitted to a DC sweep of its gate with the real bias
network, the chain's AC transfer functions on a 10 MHz grid between the stages, and an odd
envelope term per stage with complex coefficients, fitted to a single-tone run of the chain at
six levels, for what acts only at RF (the gate capacitances' bias dependence and the drains'
swing). The model bench fits it at every corner and compares it with the imd3 bench's transistor
run in the same folder. It sets the trim search's target and carries the long records above.

One run of each at tt in the CI run of commit 85e377c: the block runs and fits took 91 s of
wall time, the transistor two-tone run 172 s, and the model's prediction 0.01 s of CPU. At that
rate a 19-point power sweep costs the model about 0.2 s once its block runs are done, where the
transistors need one two-tone transient for every two points.

The model's signed a3/a1 at RF, referred to each stage's own gate and the chain's to the
driver's gate, in 1/V^2 (model bench, same run). The chain's small-signal cubic is expansive at
every corner; at ss_hot and ff_hot the fifth-order terms turn the gain change at 2 dBm
compressive, which the trim's centring of the spread allows for.

| Corner | Driver | Output stage | Interstage gain (V/V) | Chain | Model gain change (dB) |
|---|---|---|---|---|---|
| tt | +4.34 | -0.56 | 1.72 | +3.13 | +0.0311 |
| ss_hot | +2.93 | -0.63 | 1.60 | +1.64 | -0.0345 |
| ss_cold | +4.47 | -0.70 | 1.80 | +2.65 | +0.0211 |
| ff_cold | +3.97 | -0.66 | 1.88 | +2.28 | +0.0143 |
| ff_hot | +2.98 | -0.49 | 1.73 | +1.97 | -0.0056 |

## Test access

The test pin tp carries one DC node at a time, through an sg13_hv transmission gate. With no
channel selected an idle pull-down holds tp near 0 V. The tester reads tp into 10 Mohm.

| Code | Node | Source impedance | Use |
|---|---|---|---|
| 0 | vg1, the driver's mirror gate | under 2 kohm | driver bias |
| 1 | vg2, the output stage's mirror gate | under 2 kohm | output-stage bias |
| 2 | vs1, the driver's replica sense | under 5 kohm | driver current, 5 vs1 / R |
| 3 | vs2, the output stage's replica sense | under 5 kohm | output-stage current, 25 vs2 / R |
| 4 | vcas, the cascode gate | under 20 kohm | cascode bias |
| 5 | vss at the core | | the tester's zero |
| 6 | reserved | | idles the mux |
| 7 | rcal, one sense unit (rppd) to vss | 1.07 kohm at tt (sensecal, extracted core, CI run of 85e377c) | calibration |

### Protocol

The controller takes one 8-bit word per reset pulse. The tester pulses trst_n low, then clocks
the word in on tck's rising edges, MSB first, with tdi changed on the falling edges.

| Bits | Value |
|---|---|
| 7:4 | 0111, the header |
| 3 | 1 to enable |
| 2:0 | the channel code |

On the eighth rising edge sel loads the one-hot code of a valid word (header 0111, enable set,
code not 6). Any other word leaves the mux idle, and so does every edge after the eighth until
the next reset. The header cannot appear at any shift across two legal words, so a frame that
lost or gained edges settles idle or on the channel it asked for. It can pass another channel for
one tck period on its way (the controller's bench counts 32,270 such cases among its frames with
lost and extra edges), so the tester reads tp only after the frame's last edge, once tp has
settled. A flipped payload bit is not caught, and a reading of code 5 tells the
tester that the link works. trst_n is held low in mission mode.

Example: code 4 (vcas) is the word 0111 1100. With tck at 10 MHz the frame takes 800 ns after
the reset pulse.

### Calibration and trim

The senses read each stage's current as a voltage across rppd units, and the references set the
currents through rppd as well, so an rppd that is 10% high leaves vs1 and vs2 at their nominal
values while the currents are 10% low. Channel 7 brings out one unbiased sense unit, so the
tester measures the unit resistance itself:

1. Select code 7, force 30 uA into tp and read V7.
2. Select code 5, force the same 30 uA and read V5. The difference removes the mux's own
   on-resistance and the tester's offset, so R = (V7 - V5) / 30 uA.
3. Select code 2 and code 3 with no current forced and read vs1 and vs2.
4. The driver current is 5 vs1 / R and the output stage's is 25 vs2 / R.

The trim pins are static. The codes set at tt and 27 C (driver 3, output stage 8) are
the design's nominal. A tester that trims by DC moves the driver code until the inferred driver
current is the nominal current at that code; the trim table under the curves compares that code
with the code of lowest IMD3 at each corner.

## Controller

rtl/tac.sv is a 7-bit shift register, a frame counter that saturates at nine and a registered
one-hot decoder. In the IP it runs through ngspice's d_cosim (Icarus) with the kit's
sg13g2_buf_1 at each select output. Its own verification runs once, at no analog corner:

| Check | Figure | Source |
|---|---|---|
| Self-checking bench against a reference model written from the protocol (bench/tac_bench.sv): every word, every word pair with 1-7 lost or extra tck edges with and without a reset between, short and long frames, trst_n at every bit of a frame | 0 failed checks of 10,310,656 | Icarus, CI run of commit 85e377c |
| Reset test (bench/tac_reset.sv): every input unknown, trst_n low, then released | 0 unknown sel bits | Icarus, CI run of commit 85e377c |
| Stock OpenROAD flow on ihp-sg13g2 (flow/), routed | 0 routing, antenna and placement violations | CI run of commit 85e377c |
| Setup and recovery slack, slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, 5% derate, tck 100 ns | 48.51 ns | OpenSTA on the routed netlist with the flow's SPEF, CI run of commit 85e377c |
| Hold and removal slack, same corners | 0.098 ns | same |

The routed block is 100 x 100 um with a 59.5 x 60.5 um core, 71 cells (18 flip-flops) and fill
(`make flow`, the same figures in every run).
sel[6] has no flip-flop, since code 6 is reserved, and is driven by a tie cell.

![Controller after the stock flow](tac_layout.png)

## Layout

layout/core.py draws dablin_core (the driver, the cascode pair and both mirrors with their trim
fingers) with gdstk from the kit's PCells. Each mirror is split into two halves about its RF
device's centroid. signoff/core.toml holds the drawn core to zero DRC errors, an LVS match and
its two mirror ratios on the extracted netlist (driver 12.08-15.54 in a window of 10.9-17.1, output 47.67-53.51 in 42.6-58.5, CI run of commit 85e377c). The coils, matching capacitors,
references, senses and mux stay schematic.

![dablin_core](core_layout.png)
