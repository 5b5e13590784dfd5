# Corner crossings

The locked corners move process, supplies, temperature and passives together: slow transistors
with slow (wcs) passives at 1.08/3.0 V, fast ones with fast (bcs) passives at 1.32/3.6 V. Real
parts also see the crossings, so the shortest bench of each block, p1db and imd3 run once at six
more corners, kept in tools/crossings.toml outside signoff/ and run by `make crossings`. The
mismatch samples that the rows hold at the locked corners are not run here.

| Corner | Process | Temperature | vdd / vdd33 | rppd and MIM |
|---|---|---|---|---|
| ss_cold_high | ss | -40 C | 1.32 / 3.6 V | wcs |
| ff_hot_low | ff | 85 C | 1.08 / 3.0 V | bcs |
| ss_hot_bcs | ss | 85 C | 1.08 / 3.0 V | bcs |
| ff_cold_wcs | ff | -40 C | 1.32 / 3.6 V | wcs |
| tt_res_wcs | tt | 27 C | 1.2 / 3.3 V | rppd wcs, MIM typical |
| tt_res_bcs | tt | 27 C | 1.2 / 3.3 V | rppd bcs, MIM typical |

Slow and cold at low supply is the locked corner ss_cold, so CI holds it already.

## Figures

From signoff sim of tools/crossings.toml on the tree of commit e1972a7 (extracted dablin_core
with the gate straps, the rest schematic, trim code 2/8), in two runs: sparam, p1db and imd3
first, then the short benches with --samples 0 (the first run also began imd3's mismatch samples
at ss_cold_high; they were stopped, and the Makefile now passes --samples 0). Rows that the
specification holds at every corner are judged against their limits here too; a figure over its
limit is in bold.

| Bench (block) | Figure | Limit | ss_cold_high | ff_hot_low | ss_hot_bcs | ff_cold_wcs | tt_res_wcs | tt_res_bcs |
|---|---|---|---|---|---|---|---|---|
| sparam (chain) | S21 at 2.4 GHz, dB | at least 16 | 27.04 | 23.51 | 22.92 | 27.46 | 24.41 | 25.76 |
| sparam (chain) | S11 worst, 2.3-2.5 GHz, dB | at most -8 | -10.71 | -14.06 | -13.06 | -9.85 | -12.84 | -14.65 |
| sparam (chain) | K least, 0.1-10 GHz | above 1 | 4.63 | 4.56 | 5.11 | 4.21 | 4.67 | 4.34 |
| sparam (chain) | S21 peak, dB at GHz | | 27.76 at 2.5 | 27.19 at 1.8 | 26.70 at 1.8 | 28.01 at 2.5 | 26.06 at 1.7 | 27.72 at 1.7 |
| p1db (chain) | OP1dB, dBm | at least 10 | 14.97 | 13.45 | 12.71 | 15.59 | 15.23 | 14.82 |
| p1db (chain) | PAE at P1dB, % | at least 20 (stretch) | 24.34 | 21.38 | **17.97** | 26.63 | 26.65 | 24.05 |
| p1db (stress) | driver Vds peak, V | at most 1.8 | **1.807** | 1.464 | 1.424 | **1.852** | 1.769 | 1.642 |
| p1db (stress) | driver \|Vgs\| peak, V | at most 1.32 | 0.971 | 0.830 | 0.943 | 0.866 | 0.996 | 0.903 |
| p1db (stress) | hv Vds peak, V | at most 4.8 | 3.644 | 3.322 | 3.419 | 3.667 | 3.585 | 3.604 |
| p1db (stress) | hv \|Vgd\| peak, V | at most 3.3 | 2.775 | 2.489 | 2.410 | 2.976 | 2.779 | 2.726 |
| p1db (stress) | hv \|Vgs\| peak, V | at most 3.3 | 2.285 | 2.128 | 2.289 | 2.206 | 2.521 | 2.262 |
| p1db (headroom) | mid over M2's Vdsat at the envelope, V | at least 0.1 | 1.054 | 0.426 | 0.195 | 1.250 | 0.764 | 0.698 |
| imd3 (chain) | IMD3 at 2 dBm per tone, dBc | at most -30 (-35 stretch) | -46.93 | -56.55 | -45.93 | -47.17 | -44.55 | -50.20 |
| imd3 (chain) | gain change, dB | | +0.0076 | -0.0145 | -0.0656 | +0.0304 | +0.0346 | +0.0190 |
| iq (bias references) | driver current, mA | | 4.685 | 5.465 | 5.627 | 4.574 | 4.633 | 5.707 |
| iq (bias references) | output-stage current, mA | at least 18 | 19.85 | 22.82 | 24.94 | 18.52 | 19.07 | 24.42 |
| iq (bias references) | quiescent power, mW | 90 at tt only | 87.86 | 84.11 | 91.47 | 82.22 | 77.45 | 98.84 |
| startup (bias references) | start-up, % of forced | at least 90 | 100 | 100 | 100 | 100 | 100 | 100 |
| biastrim (mirrors) | smallest driver step, LSB | at least 0.25 | 0.78 | 0.77 | 0.78 | 0.77 | 0.78 | 0.78 |
| biastrim (mirrors) | smallest output step, LSB | at least 0.25 | 0.67 | 0.70 | 0.70 | 0.69 | 0.69 | 0.69 |
| sensecal (senses) | calibrated current error, % | at most 5 | 0.87 | 0.49 | 0.26 | 1.34 | 0.70 | 0.60 |
| refcheck (senses) | replica drain offset, mV | at most 100 | 34.5 | 34.9 | 37.9 | 31.6 | 32.9 | 35.9 |
| testpin (mux, controller) | worst channel error, mV | at most 10 | 2.55 | 1.81 | 1.78 | 2.53 | 2.37 | 1.95 |
| testpin (mux) | gate rail, V | at most 3.3 | 3.205 | 2.665 | 2.648 | 3.208 | 2.943 | 2.932 |

Three figures miss at the crossings, and each is on the pending list:

- The driver's drain peaks at 1.852 V at ff_cold_wcs and 1.807 V at ss_cold_high, 3 dB past
  compression, over the 1.8 V of row stress_lv_vds; the locked corners read 1.746 V at worst
  (ff_hot). Both crossings hold vdd12 at 1.32 V and the cold gm that swings the driver's drain
  furthest before the output stage compresses. An earlier run at ss_cold_high, before the
  cascode's feedback capacitor and the trim retune, read 1.764 V.
- PAE at P1dB reads 17.97% at ss_hot_bcs (stretch row, at least 20%): slow transistors at 85 C
  compress first (OP1dB 12.71 dBm) while bcs rppd raises both references' currents.
- S21 peaks below the band at the typical and fast crossings, as at the locked corners.

Quiescent power reads 98.84 mW at tt_res_bcs and 91.47 mW at ss_hot_bcs. The specification sets
the 90 mW limit at the typical corner, where it reads 86.91 mW; with rppd 10% low both Vgs/R
references run about 15% high. A tester's output-stage code set from the calibration resistor's
reading is the open remedy (signoff/pending, trim-rule).

