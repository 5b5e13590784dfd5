# Corner crossings

The locked corners move process, supplies, temperature and passives together: slow transistors
with slow (wcs) passives at 1.08/3.0 V, fast ones with fast (bcs) passives at 1.32/3.6 V. Real
parts also see the crossings, so the shortest bench of each block, p1db and imd3 run once at seven
more corners, kept in tools/crossings.toml outside signoff/ and run by `make crossings`. The
mismatch samples that the rows hold at the locked corners are not run here.

| Corner | Process | Temperature | vdd / vdd33 | rppd and MIM |
|---|---|---|---|---|
| ss_cold_high | ss | -40 C | 1.32 / 3.6 V | wcs |
| ff_hot_low | ff | 85 C | 1.08 / 3.0 V | bcs |
| ss_hot_bcs | ss | 85 C | 1.08 / 3.0 V | bcs |
| ff_cold_wcs | ff | -40 C | 1.32 / 3.6 V | wcs |
| ff_hot_split | ff | 85 C | 1.08 / 3.6 V | bcs |
| tt_res_wcs | tt | 27 C | 1.2 / 3.3 V | rppd wcs, MIM typical |
| tt_res_bcs | tt | 27 C | 1.2 / 3.3 V | rppd bcs, MIM typical |

Slow and cold at low supply is the locked corner ss_cold, so CI holds it already.

## Figures before the fourth review

From `make crossings` on commit 9287dc1 (extracted dablin_core with the gate straps, the rest
schematic, the driver drain's 9 ohm feed, the sixteen-finger driver replica with its start-up,
trim code 14/8), the circuit and trim of the final commit, all without the mismatch samples.
p1db at ss_cold_high ran past its 30 minutes in that run, with other simulations beside it on
the machine, and its figures come from a run of its own (signoff sim p1db at ss_cold_high on commit
4301b47, which adds ngspice's 1e12 ohm node shunt and changes no circuit). Rows that the
specification holds at every corner are judged against their limits here too; a figure past
its limit is in bold.

| Bench (block) | Figure | Limit | ss_cold_high | ff_hot_low | ss_hot_bcs | ff_cold_wcs | ff_hot_split | tt_res_wcs | tt_res_bcs |
|---|---|---|---|---|---|---|---|---|---|
| sparam (chain) | S21 at 2.4 GHz, dB | at least 16 | 25.98 | 22.25 | 21.73 | 26.35 | 22.58 | 23.24 | 24.56 |
| sparam (chain) | S11 worst, 2.3-2.5 GHz, dB | at most -8 | -12.53 | -12.77 | -12.02 | -11.64 | -12.74 | -11.76 | -13.87 |
| sparam (chain) | K least, 0.1-10 GHz | above 1 | 4.98 | 4.98 | 5.59 | 4.64 | 4.89 | 5.09 | 4.76 |
| sparam (chain) | S21 peak on the 100 MHz grid, dB at GHz |  | 26.99 at 1.7 | 25.19 at 1.9 | 24.82 at 1.9 | 27.24 at 1.7 | 25.56 at 1.9 | 25.38 at 1.8 | 26.70 at 1.8 |
| p1db (chain) | OP1dB, dBm | at least 10 | 15.68 | 13.88 | 13.22 | 16.50 | 15.72 | 15.59 | 15.14 |
| p1db (chain) | PAE at P1dB, % | at least 20 (stretch) | 26.57 | 22.85 | **19.74** | 29.43 | 25.43 | 27.57 | 25.16 |
| p1db (stress) | driver Vds peak, V | at most 1.8 | 1.654 | 1.313 | 1.284 | 1.714 | 1.347 | 1.514 | 1.487 |
| p1db (stress) | driver \|Vgs\| peak, V | at most 1.32 | 1.032 | 0.885 | 0.998 | 0.938 | 0.963 | 1.057 | 0.947 |
| p1db (stress) | hv Vds peak, V | at most 4.8 | 3.752 | 3.352 | 3.445 | 3.804 | 3.859 | 3.618 | 3.636 |
| p1db (stress) | hv \|Vgd\| peak, V | at most 3.3 | 2.915 | 2.531 | 2.453 | 3.152 | 3.037 | 2.822 | 2.779 |
| p1db (stress) | hv \|Vgs\| peak, V | at most 3.3 | 2.476 | 2.240 | 2.401 | 2.409 | 2.448 | 2.620 | 2.365 |
| p1db (headroom) | mid over M2's Vdsat at the envelope, V | at least 0.1 | 1.055 | 0.426 | 0.196 | 1.249 | 0.927 | 0.764 | 0.696 |
| imd3 (chain) | IMD3 at 2 dBm per tone, dBc | at most -30 (-35 stretch) | -44.07 | -53.00 | -46.54 | -45.14 | -47.79 | -43.73 | -47.30 |
| imd3 (chain) | gain change, dB |  | +0.0166 | +0.0082 | -0.0479 | +0.0393 | +0.0388 | +0.0683 | +0.0285 |
| iq (bias references) | driver current, mA |  | 3.898 | 4.458 | 4.630 | 3.766 | 4.477 | 3.826 | 4.693 |
| iq (bias references) | output-stage current, mA | at least 18 | 19.85 | 22.82 | 24.94 | 18.52 | 23.89 | 19.07 | 24.42 |
| iq (bias references) | quiescent power, mW | 90 at tt only | 87.73 | 83.83 | 91.26 | 82.00 | 103.86 | 77.27 | 98.58 |
| startup (bias references) | start-up, % of forced | at least 90 | 100 | 100 | 100 | 100 | 100 | 100 | 100 |
| biastrim (mirrors) | smallest driver step, LSB | at least 0.25 | 0.78 | 0.77 | 0.78 | 0.77 | 0.77 | 0.78 | 0.78 |
| biastrim (mirrors) | smallest output step, LSB | at least 0.25 | 0.67 | 0.70 | 0.70 | 0.69 | 0.69 | 0.69 | 0.69 |
| sensecal (senses) | calibrated current error, % | at most 5 | 1.19 | 0.86 | 0.20 | 1.71 | 2.10 | 1.06 | 0.93 |
| refcheck (senses) | replica drain offset, mV | at most 100 | 34.5 | 34.9 | 37.9 | 31.6 | 36.2 | 32.9 | 35.9 |
| testpin (mux, controller) | worst channel error, mV | at most 10 | 2.55 | 1.81 | 1.78 | 2.53 | 2.19 | 2.37 | 1.95 |
| testpin (mux) | gate rail, V | at most 3.3 | 3.205 | 2.665 | 2.648 | 3.208 | 3.240 | 2.943 | 2.932 |
| testpin (mux) | highest transmission-gate gate, V | at most 3.3 | 3.213 | 2.681 | 2.673 | 3.213 | 3.252 | 2.953 | 2.945 |

One figure misses at the crossings, and it is on the pending list:

- PAE at P1dB reads 19.74% at ss_hot_bcs (stretch row, at least 20%): slow transistors at 85 C
  compress first (OP1dB 13.22 dBm) while bcs rppd raises both references' currents. It read
  19.9975% before the driver replica doubled, which added about 1.4 mW of DC power, and 17.97%
  at e1972a7. Both senses draw about 7.7 mW at all times; a sense that draws only while the
  tester reads it would return that power (doc/failures.md).

The driver's drain, which peaked at 1.852 V (ff_cold_wcs) and 1.807 V (ss_cold_high) at
e1972a7, reads 1.714 V at worst (ff_cold_wcs): its feed drops through 9 ohm of rppd, and more as
the driver's average current grows past compression (doc/failures.md). S21 still peaks below
the band at every crossing, by at least 0.9-3.1 dB over its 2.4 GHz value on the sparam bench's
100 MHz grid, which steps over the peak (signoff/pending, gain-peak).

Quiescent power reads 98.58 mW at tt_res_bcs and 103.86 mW at ff_hot_split. The specification
sets the 90 mW limit at the typical corner; with rppd 10% low both Vgs/R references run about
15% high. A tester's output-stage code set from the calibration resistor's reading is the open
remedy (signoff/pending, trim-rule).

## p1db after the drain feed and the mux's low-pass

The driver's gate-drain voltage and the test mux's terminal voltages under RF have rows since
the drain feed went to 18.5 ohm and the mux took vcas through a low-pass. p1db ran at every
crossing on commit 26febc9 (signoff sim tools/crossings.toml p1db, extracted core, trim code
14/8), which has the new drain feed and low-pass but not yet the gate-switched trim cells or the
mux's own gate rail. `make crossings` has not been run on the final circuit (signoff/pending,
crossings-final).

| Figure | Limit | ss_cold_high | ff_hot_low | ss_hot_bcs | ff_cold_wcs | ff_hot_split | tt_res_wcs | tt_res_bcs |
|---|---|---|---|---|---|---|---|---|
| OP1dB, dBm | at least 10 | 15.32 | 13.70 | 13.05 | 16.00 | 15.42 | 15.28 | 14.96 |
| PAE at P1dB, % | at least 20 (stretch) | 25.54 | 22.37 | **19.24** | 27.99 | 24.60 | 26.86 | 24.63 |
| driver \|Vgd\| peak, V | at most 1.65 | 1.319 | 1.239 | 1.095 | 1.480 | 1.331 | 1.363 | 1.270 |
| driver Vds peak, V | at most 1.8 | 1.448 | 1.150 | 1.133 | 1.478 | 1.146 | 1.252 | 1.323 |
| test mux, largest terminal voltage, V | at most 3.3 | 3.083 | 2.551 | 2.520 | 3.091 | 3.121 | 2.823 | 2.814 |

Over these runs and the five locked corners the other stress figures stay within their rows:
hv Vds 4.064 V, hv \|Vgd\| 3.226 V, hv \|Vgs\| 2.59 V, driver \|Vgs\| 1.089 V, and M2's headroom
at the two-tone envelope 0.195 V at ss_hot_bcs. PAE at ss_hot_bcs fell from 19.74 to 19.24%
with the larger drain drop, and stays on the pending list (crossings-pae).

## The tester's rule at the crossings

trimread applies the tester's rule at each crossing: the reading at the fixed codes 6/8, both
codes from it, then a DC run at those codes (signoff sim tools/crossings.toml trimread at
e8a6381, extracted core). The output code holds the output stage's current near 21.4 mA at every
crossing. With rppd at either end alone (tt_res_bcs and tt_res_wcs) quiescent power stays
within the 90 mW of the row trimread_pq_res; at the fixed codes tt_res_bcs drew 99.85 mW
(signoff sim of trimread at 66d08db). The crossings with vdd33 at 3.6 V draw more, as ff_cold and
ff_hot do at the locked corners, where the specification holds no power row.

| Corner | Driver code | Output code | Output stage, mA | Quiescent power, mW |
|---|---|---|---|---|
| ss_cold_high | 3 | 5 | 21.42 | 96.92 |
| ff_hot_low | 6 | 11 | 21.30 | 80.09 |
| ss_hot_bcs | 11 | 15 | 21.18 | 78.44 |
| ff_cold_wcs | 3 | 2 | 21.31 | 95.71 |
| ff_hot_split | 6 | 13 | 21.36 | 95.52 |
| tt_res_wcs | 3 | 3 | 21.65 | 89.04 |
| tt_res_bcs | 5 | 14 | 21.38 | 89.86 |

## S-parameters at the rule's codes

The rulesparam bench reads each part twice, at the corner's own temperature and supplies and at
27 C with 1.2/3.3 V (where the specification sets the trim), applies the rule to each reading,
and runs S-parameters at the corner at each pair of codes: the band at 10 MHz steps, K over
0.1-10 GHz. Row rule_s11 holds the worse S11 of the two to -8 dB at the five corners and the
seven crossings (signoff sim tools/crossings.toml rulesparam at e8a6381, extracted core). The
rule sets no driver code under 3: a lower code raises the driver's current and gm, which
detunes the input match, and at ff_cold_wcs S11 reads -7.74 dB at code 2.

| Corner | Codes, read at the corner | Codes, read at 27 C | S11 worst, dB | S21 at 2.4 GHz, dB | K least |
|---|---|---|---|---|---|
| tt | 3/8 | 3/8 | -14.40 | 25.56 | 4.13 |
| ss_hot | 8/4 | 5/5 | -10.94 | 21.89 / 22.78 | 6.52 |
| ss_cold | 3/3 | 5/5 | -8.94 | 27.32 / 26.35 | 4.12 |
| ff_cold | 3/12 | 3/12 | -12.55 | 27.71 | 2.97 |
| ff_hot | 6/13 | 3/12 | -13.18 | 23.31 / 24.42 | 4.19 |
| ss_cold_high | 3/5 | 5/5 | -9.01 | 27.94 / 27.15 | 3.98 |
| ff_hot_low | 6/11 | 3/12 | -13.48 | 22.54 / 23.54 | 4.47 |
| ss_hot_bcs | 11/15 | 8/15 | -11.29 | 20.40 / 21.19 | 5.79 |
| ff_cold_wcs | 3/2 | 3/2 | -8.36 | 28.53 | 3.52 |
| ff_hot_split | 6/13 | 3/12 | -13.43 | 22.69 / 23.84 | 4.40 |
| tt_res_wcs | 3/3 | 3/3 | -13.79 | 25.34 | 4.07 |
| tt_res_bcs | 5/14 | 5/14 | -14.88 | 25.03 | 4.52 |

S11 is the worse of the two readings' runs (every worst here is the part read at the corner);
where the readings give different codes, S21 is given for both, and K is the lesser.

Two-tone runs at the rule's codes at the crossings belong to `make trim-record`, which has not
been run (signoff/pending).
