# Dablin datasheet

Dablin is a 2.4 GHz linear power-amplifier driver for a low-power transceiver, on IHP SG13G2. It
takes a 50 ohm source and drives 50 ohm through an off-core L-match with 21.7 to 26.3 dB of gain at 2.4 GHz over the five corners (extracted core, CI run of
16b2aca), and holds IMD3 under -30 dBc with each output tone at 2 dBm. A thin-oxide common-source driver and a
thick-oxide cascode output stage are biased so that their third-order transconductances have
opposite signs, and the driver's third-order current, amplified by the output stage, cancels the
output stage's own. A DC test pin, steered by a small test-access controller, lets a production
tester read both stages' biases and currents and set the cancellation trim without RF equipment.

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

The stage currents below are the iq bench's at tt (extracted core, CI run of 30c56d0).

| Block | Devices | Function |
|---|---|---|
| Driver | sg13_lv_nmos, 80 x 4 um, L 0.13 um, 4.83 mA at the fixed code 6 (biastrim at tt) | common source, gm3 > 0 (moderate inversion) |
| Driver drain feed | Rdd1 18.5 ohm rppd from vdd12, Cdd1 80 pF under L1 | about 80 mV of drop at rest, about 0.4 V at the driver's average current 3 dB past compression; keeps the driver's drain within 1.8 V and its gate-drain voltage within 1.65 V, up to P1dB + 3 dB of input |
| Interstage | L1 0.855 nH (0.8 nH with Cdd1 in series) with 5 pF at the drain, Cs 2.4 pF, L2 1.93 nH | steps the driver's swing up about 2.4 times to M2's gate |
| Output stage | sg13_hv_nmos M2 400 um under M3 800 um, L 0.45 um, 21.4 mA at code 8 | cascode, gm3 < 0 |
| Bias | one self-biased Vgs/R reference on rppd per stage, mirrors of about 1:13 (driver, at code 8) and 1:50 with four binary trim fingers each, every finger's gate switched by an hv pass and held at vss by a pull-down while its bit is low | gate biases vg1, vg2 |
| Trim buffer | an lv inverter and a level shifter onto its own rail under vdd33 per pin | each pin's complement for the pull-downs, the pin for the passes |
| Cascode gate | rppd drop from vdd33 that tracks the stage's current density; 2 kohm and 2 pF to a quiet copy | vcas = vdd33 - 0.46 V; vcasdc for the mux and the output sense |
| Senses | a replica of each stage (1:5 and 1:25) into four rppd units through a pmos mirror | vs1 = 5 I1 R, vs2 = 25 I2 R |
| Test mux | eight sg13_hv transmission gates with level shifters, each held off once vdd33 has settled while vdd12 is absent (while vdd33 ramps with vdd12 absent, the channels can conduct briefly), a gate rail from its own tap under vdd33, idle pull-down | one DC node onto tp |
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
| trim_d[3:0] | in, static | 1.2 V CMOS | driver bias trim, a higher code less current: code 0 is +66% and code 15 -23% of code 8's current (6.89, 4.15 and 3.18 mA at tt) |
| trim_o[3:0] | in, static | 1.2 V CMOS | output-stage bias trim, the same way: code 0 +24% and code 15 -14% of code 8's (26.57, 21.43 and 18.42 mA at tt; both from biastrim on the extracted core, signoff sim at 66d08db) |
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
| Trim | set for each part by the tester's rule from a DC reading at the fixed codes 6/8 (Test access) |
| Test clock | up to 10 MHz, 1 ns edges through 50 ohm in the benches |
| Input drive | the kit's ratings are held up to P1dB + 3 dB of input; no higher drive is rated |

The five sign-off corners are tt (1.2/3.3 V, 27 C), ss_hot and ss_cold (1.08/3.0 V, 85 and
-40 C) and ff_cold and ff_hot (1.32/3.6 V, -40 and 85 C), with rppd and MIM at their slow
(wcs) corner for ss and their fast (bcs) corner for ff.

## Characteristics

The figures below come from the CI rehearsal of commit 920ec1b (`signoff run
signoff/dablin.toml` and `signoff run signoff/core.toml` in a fresh clone), at the five corners
with the fixed trim codes 6/8, except the two rows of the tester's rule, which run at the codes
that it sets; their figures come from the rule as refitted with the input match's bound
(signoff sim of trimread and trimrule at e8a6381, extracted core). Every bench runs one circuit:
dablin_core from its C-only extraction, with the drawn gate straps' resistance (2.15, 4.36 and
8.71 ohm) beside it and the rest of the chain as schematic. No figure in this table comes from the model, except the model's own agreement, which
missed at ff_hot and stands on the pending list.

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

The project's own rows:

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

Per corner, from the same run:

| Corner | S21 (dB) | S11 worst (dB) | S21 peak on the sparam bench's 100 MHz grid (dB at GHz) | OP1dB (dBm) | PAE (%) | IMD3 (dBc) | Gain change (dB) | Model IMD3 (dBc) | Model error (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 24.43 | -13.58 | 26.71 at 1.8 | 14.70 | 24.44 | -50.30 | +0.0116 | -49.05 | 1.25 |
| ss_hot | 22.19 | -11.48 | 23.46 at 1.7 | 12.76 | 20.20 | -46.86 | -0.0495 | -47.45 | 0.60 |
| ss_cold | 25.75 | -11.06 | 26.96 at 1.7 | 13.77 | 24.86 | -46.00 | -0.0162 | -45.39 | 0.62 |
| ff_cold | 26.86 | -14.61 | 29.78 at 1.9 | 14.89 | 23.09 | -52.02 | +0.0196 | -51.21 | 0.81 |
| ff_hot | 23.72 | -13.22 | 26.83 at 1.9 | 14.81 | 21.73 | -59.01 | -0.0067 | -62.24 | **3.23** |

The gain change is the output's gain between the imd3 bench's two windows, 2 dB of drive apart,
less 2 dB: the sign of the residual cubic, positive when it expands.

S21 is not centred on the band: it peaks near 1.7-1.9 GHz at all five corners, at ff_hot by at
least 3.11 dB over its 2.4 GHz value on the sparam bench's 100 MHz grid, which steps over the peak
(26.83 against 23.72 dB, same run); the table's peak column is read on that grid and is a lower
bound. K stays at least 3.17 over 0.1-10 GHz; the peaking is on the pending list.

The corner crossings outside the locked set are in doc/crossings.md. p1db ran at all seven on
the drain feed and low-pass of this circuit: the driver's gate-drain peak reads 1.480 V and its
drain 1.478 V at worst (ff_cold_wcs), and PAE reads 19.24% at ss at 85 C with bcs passives, under
the stretch row's 20%. The other benches last ran at the crossings before the fourth review's
changes.

## Curves

![S-parameters](datasheet/sparam.png)

S21, S11 and S22 at the five corners and Rollett K, 100 points from 0.1 to 10 GHz (sparam bench,
extracted core, CI rehearsal of commit 920ec1b). S21 has two humps, near 1.7-1.9 GHz and near 2.6 GHz;
the first, below the band, is the gain peak that the pending list holds (its height on this
100 MHz grid is a lower bound).

![Pout and PAE](datasheet/pout_pae.png)

Output power and PAE against the input power delivered, single tone at 2.4 GHz, from the p1db
bench's stepped transient (extracted core, CI rehearsal of commit 920ec1b). P1dB lies between
12.76 dBm (ss_hot) and 14.89 dBm (ff_cold) out.

![IMD3 and gain against output power](records/imd3_power.png)

This record and the next were made before the benches moved to the extracted core, on the
schematic with trim codes 3/8, and are not yet made again (`make model-records`, on the pending
list). IMD3 and gain against output power per tone from the chain model at the five corners, with the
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

The tester's rule against the fixed codes, from two-tone runs on the extracted core (the imd3
bench at the fixed codes 6/8 in the CI rehearsal of 920ec1b; the trimrule bench at the rule's
codes, signoff sim at e8a6381), with the model's best driver code from 3 to 15 at the rule's
output code (`make trim-rule` at 9402f2a). With the part read at each corner's own temperature
and supplies, the rule's codes read lower IMD3 than the fixed codes at four corners; at ff_hot,
where both sit near -59 dBc, they read 0.39 dB higher.

| Corner | Rule's codes | IMD3 at the rule's codes (dBc) | IMD3 at 6/8 (dBc) | Model's best driver code |
|---|---|---|---|---|
| tt | 3/8 | -54.35 | -50.30 | 3 |
| ss_hot | 8/4 | -53.28 | -46.86 | 8 |
| ss_cold | 3/3 | -48.47 | -46.00 | 4 |
| ff_cold | 3/12 | -57.04 | -52.02 | 4 |
| ff_hot | 6/13 | -58.62 | -59.01 | 6 |

## Model

The chain model (model/chain.py) gives gain and two-tone distortion from runs of each stage
alone at the corner. The chain is cut between the interstage and the output stage's gate strap.
The driver's deck holds the source, input match, driver and interstage, with the cut loaded as
the output stage loads it; the output stage's deck drives the cut from the interstage's Thevenin
source into the output match and 50 ohm. Each stage is a seventh-order polynomial fitted to a DC
sweep of its gate in its own deck, the two decks' AC runs give the transfer functions on a 20 MHz
grid, and each stage adds an odd envelope term with complex coefficients (b3 to b9), fitted to a
single tone of its own deck at seven levels, for what acts only at RF. The driver also carries an
even term from its block's second harmonic. No run of the whole chain enters the fit. The model
bench compares the model with the imd3 bench's transistor run in the same folder.

In the CI rehearsal of 920ec1b (extracted core, codes 6/8) the model reads IMD3 within
0.60-1.25 dB of the transistors at four corners and 3.23 dB off at ff_hot, over model_imd3's
3 dB: there the transistors read -59.01 dBc, flat with drive, and the model -62.24 dBc on a null
near 2 dBm per tone (on the pending list). At points that no fit saw (make model-check,
doc/records/model_check.csv at 73018d6, before the driver range was re-centred) it read within
1.38 dB at tt and ss_hot: at 5 dBm per tone, and at driver codes 5 and 10 of that range either
with its blocks rerun at the code or with the envelope terms kept from code 14 (0.38-0.44 dB
kept). In the same CI rehearsal a model run took 1233-1337 s of wall time beside the
transistors' two-tone run, and 0.01 s of CPU for the model's prediction, so a 19-point power
sweep costs the model about 0.2 s once its block runs are done, where the transistors need one
two-tone transient for every two points.

The model's signed a3/a1 at RF, referred to each stage's own gate and the chain's to the
driver's gate, in 1/V^2 (model bench, same run). The chain's small-signal cubic is expansive at
every corner, and at ss_hot, ss_cold and ff_hot the fifth-order terms turn the model's gain
change at 2 dBm compressive (codes 6/8).

| Corner | Driver | Output stage | Interstage gain (V/V) | Chain | Model gain change (dB) |
|---|---|---|---|---|---|
| tt | +4.50 | -0.54 | 1.79 | +3.05 | +0.0063 |
| ss_hot | +3.40 | -0.55 | 1.70 | +2.03 | -0.0485 |
| ss_cold | +4.45 | -0.75 | 1.97 | +1.90 | -0.0212 |
| ff_cold | +4.54 | -0.67 | 1.96 | +2.32 | +0.0172 |
| ff_hot | +2.87 | -0.42 | 1.77 | +1.79 | -0.0113 |
## Test access

The test pin tp carries one DC node at a time, through an sg13_hv transmission gate. With no
channel selected an idle pull-down holds tp near 0 V. The tester reads tp into 10 Mohm. The
mux's gate rail is its own tap under vdd33, about 0.08 V under vcas, and each channel's level
shifter holds the channel off once vdd33 has settled while vdd12 is absent; while vdd33 ramps
with vdd12 absent, the channels can conduct briefly, since the off-state holds take their gate
from vg2, which is itself still rising.

| Code | Node | Source impedance | Use |
|---|---|---|---|
| 0 | vg1, the driver's mirror gate | under 2 kohm | driver bias |
| 1 | vg2, the output stage's mirror gate | under 2 kohm | output-stage bias |
| 2 | vs1, the driver's replica sense | under 5 kohm | driver current, 5 vs1 / R |
| 3 | vs2, the output stage's replica sense | under 5 kohm | output-stage current, 25 vs2 / R |
| 4 | vcasdc, the cascode gate through 2 kohm and 2 pF | under 20 kohm | cascode bias |
| 5 | vss at the core | | the tester's zero |
| 6 | reserved | | idles the mux |
| 7 | rcal, one sense unit (rppd) to vss | 1.07 kohm at tt (sensecal, extracted core, CI run of e1972a7) | calibration |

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

The trim pins are static. The fixed codes 6/8 (driver code 6 from `make trim`, the code of
lowest worst IMD3 over the five corners; output code 8 at mid-scale) are the design's nominal,
and every sign-off row but two runs at them. A tester sets both codes for each part from one DC
reading at the fixed codes, by the rule in bench/trim_rule.py:

1. Power the part with the trim pins at 6/8 and let the biases settle (19 us in the trimread
   bench, with the controller in reset). The specification sets the trim once at 27 C; the
   rule's figures in this datasheet (the trimread and trimrule rows, the table of the rule
   against the fixed codes) come from parts read at each corner's own temperature and supplies,
   as the trimread and trimrule benches take them, and the part then runs at that corner.
   Read at 27 C with 1.2/3.3 V instead, the rule gives other codes at seven of the twelve corners
   and crossings; S11 at the rule's codes stays at -8.36 dB or lower for a part read either way
   (rulesparam, doc/crossings.md).
2. Read, one word per 4 us slot: idle (the tester's zero), code 5 and code 7 with 30 uA forced
   (R, as above), then codes 0 to 4 (vg1, vg2, vs1, vs2, vcas), each as tp's mean over 0.5 us
   starting 3 us into its slot.
3. The output stage's current I2 = 25 (vs2 - zero) / R. The output code holds I2 at 21.57 mA,
   its reading at tt and code 8: c_o = round(42 I2 / 21.57 mA - 34), clamped to 0-15. Each
   output code adds the same width to the mirror's diode, so 1/I2 rises along a line that
   crosses zero 34 codes under code 0 (biastrim at tt on the extracted core, within 0.25% at
   every code).
4. The driver code follows the two mirrors' gate biases: c_d = round(44.10 vg2 / V -
   32.97 vg1 / V - 31.97), clamped to 3-15 (bench/trim_rule.toml). vg2 carries the output
   stage's threshold, which moves with process and temperature the way the cancellation's best
   driver current does, and vg1 the driver's; the pair leaves at least 1 dB less worst excess
   than any one reading. The line is fitted on the model at the five corners and seven
   crossings (`make trim-rule` at 9402f2a); it puts the model's IMD3 within 0.42 dB of the
   model's best code from 3 to 15 at each of them, or under -55 dBc, and within 4.38 dB when
   each corner is left out of the fit in turn. No code under 3 is set: a lower driver code
   raises the driver's current and gm, which detunes the input match, and with fast
   transistors, cold, and wcs passives S11 over the band reads -7.74 dB at code 2 and -8.36 dB
   at code 3 (output code 2; rulesparam's deck at ff_cold_wcs, extracted core).
5. Set the trim pins to c_d and c_o.

A part takes 32 us of reading at 10 MHz tck: eight slots of 4 us, each a reset pulse and an
800 ns frame, then tp settling into the tester's 10 Mohm and 10 pF. All channels but vcas come
within 0.1 mV of their final value 0.46 us after the frame; vcas, behind its 2 kohm and 2 pF
low-pass, takes up to 1.66 us (ss_hot). Readings in 4 us slots matched those in 8 us slots
within 7 uV at all twelve corners.

## Controller

rtl/tac.sv is a 7-bit shift register, a frame counter that saturates at nine and a registered
one-hot decoder. In the IP it runs through ngspice's d_cosim (Icarus) with the kit's
sg13g2_buf_1 at each select output. Its own verification runs once, at no analog corner:

| Check | Figure | Source |
|---|---|---|
| Self-checking bench against a reference model written from the protocol (bench/tac_bench.sv): every word, every word pair with 1-7 lost or extra tck edges with and without a reset between, short and long frames, trst_n at every bit of a frame | 0 failed checks of 10,310,656 | Icarus, CI run of commit e1972a7 |
| Reset test (bench/tac_reset.sv): every input unknown, trst_n low, then released | 0 unknown sel bits | Icarus, CI run of commit e1972a7 |
| Stock OpenROAD flow on ihp-sg13g2 (flow/), routed | 0 routing, antenna and placement violations | CI run of commit e1972a7 |
| Setup and recovery slack, slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty, 5% derate, tck 100 ns | 48.51 ns | OpenSTA on the routed netlist with the flow's SPEF, CI run of commit e1972a7 |
| Hold and removal slack, same corners | 0.098 ns | same |

The routed block is 100 x 100 um with a 59.5 x 60.5 um core, 71 cells (18 flip-flops) and fill
(`make flow`, the same figures in every run).
sel[6] has no flip-flop, since code 6 is reserved, and is driven by a tie cell.

![Controller after the stock flow](tac_layout.png)

## Layout

layout/core.py draws dablin_core (the driver, the cascode pair and both mirrors with their trim
fingers) with gdstk from the kit's PCells. Each mirror is split into two halves about its RF
device's centroid. signoff/core.toml holds the drawn core to zero DRC errors, an LVS match and
its two mirror ratios on the extracted netlist (driver 12.08-15.54 in a window of 10.9-17.1, output 47.67-53.51 in 42.6-58.5, CI run of commit e1972a7). The coils, matching capacitors,
references, senses and mux stay schematic.

Each RF finger (4 um, one gate contact) is its own instance in both views, so the kit's PSP
gate-resistance offset, given once per instance (40 ohm for sg13_lv_nmos with rfmode=1, 35 ohm
for sg13_hv_nmos), comes to 0.5, 0.35 and 0.18 ohm over M1's 80, M2's 100 and M3's 200 fingers.
The fingers hang off Metal1 gate straps 0.7 um wide, fed at one end: 41.1, 83.3 and 166.3 um at
110 mohm/sq (the kit's process specification, section 2.13), which a bar loaded evenly along its
length presents as a third of its end-to-end resistance, 2.15, 4.36 and 8.71 ohm. The top level
(ip/dablin.spice) puts those resistances between each core pin and its net for both views,
because the C-only extraction holds none and signoff's RC extraction gave the gate nets no
resistance.

| Device | Fingers (instances) | Per-instance offset | Offsets in parallel | Strap | Source |
|---|---|---|---|---|---|
| M1 (driver) | 80 | 40 ohm | 0.5 ohm | 2.15 ohm | same in schematic and extraction |
| M2 | 100 | 35 ohm | 0.35 ohm | 4.36 ohm | same in schematic and extraction |
| M3 (cascode gate) | 200 | 35 ohm | 0.18 ohm | 8.71 ohm | same in schematic and extraction |

![dablin_core](core_layout.png)
