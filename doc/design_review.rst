Design review
=============

The plan was reviewed before any circuit was drawn, by reading the specification, the locked
limits and the plan and working concrete cases through them by hand. The table keeps each fault
that held, what we changed, and the bench or run that covers it. R11 came from a second reading
of the plan and was checked by simulation here. R12-R21 came from reading the first chain's
netlists and waveforms (its CI run at commit ad61da9, schematic, trim code 8/8 and 6/8), and from
a second reading of the amended plan.

Figures in the last column come from the CI run of commit 85e377c (``signoff run
signoff/dablin.toml``, five corners, trim code 3/8; the extracted dablin_core in the plain
benches, the schematic with the core's extracted capacitances in imd3 and select) unless a row
names another run.

.. list-table::
   :header-rows: 1
   :widths: 4 22 6 24 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by, and result today
   * - R1
     - A reference of (vdd33 - Vgs)/R on rppd gives 0.74-0.77 of the typical output current at
       ss_hot and 3.0 V, so OP1dB falls to 8.8-10.2 dBm, and +29% at ff.
     - high
     - One self-biased Vgs/R reference on rppd per stage, no amplifier, with a start-up circuit.
     - Row output_current: 18.92 mA at ss_cold to 23.86 mA at ff_hot (tt 21.44 mA, so -11.7% and
       +11.3%). Row startup: 100% at every corner. Row op1db: 14.00 dBm worst (ss_hot).
   * - R2
     - A Q = 10 coil as L plus a series R keeps that R at DC, so the choke drops 0.41 V and the
       knee eats the output swing.
     - high
     - Coil model with L, 0.3 ohm/nH of DC resistance and a parallel R that sets Q at 2.4 GHz.
     - Rows coil_q_low, coil_q_high and choke_rdc: Q 10.0 for each of the four coils, choke
       1.35 ohm (29 mV at 21.4 mA).
   * - R3
     - MB1 and the driver replica at 1:100 are so small that one sigma of Vth moves the driver
       current 15-25%, which halves the cancellation.
     - high
     - MB1 and the driver replica at 1:10 with M1's finger width, the output mirror and its
       replica at 1:50.
     - Row imd3_mismatch: -42.52 dBc worst of 10 seeds (limit -30). Row sense_cal_mismatch (the
       calibrated sense over the same kind of seeds): 4.81% worst against 5%, met at the third
       attempt with both replicas at twice their former gate area (driver 1:10 at 32 um behind a
       2:1 pmos mirror, output 1:25 behind 4:1); the two earlier records are in doc/failures.md.
   * - R4
     - 5 mA in 60-120 um puts M1 at gm/ID 6-8.5, where gm3 < 0, the same sign as the output
       stage.
     - high
     - M1 in moderate inversion. After R20 it is 320 um at about 5 mA (trim code 3), near the
       first chain's 15 uA/um.
     - ``make sizing`` (doc/gm_vgs.png, sizes read from ip/, stage currents from the iq bench
       at tt, -40/27/85 C): M1 at gm/ID 10.1-11.9 with gm3 positive at all three temperatures,
       M2 at gm/ID 3.0-3.5 with gm3 negative. The sweep has not been run at the ss and ff
       process corners.
   * - R5
     - The first cost table left out mismatch samples, fault reruns and the core configuration.
     - high
     - One two-tone transient per imd3 run with two stepped windows; short benches for faults.
     - The CI run took 2344 s of wall time on 8 cores, over the 30-minute aim, and the README
       records the time of each bench. p1db on the extracted core took 16 minutes a corner with its first settings; it now
       steps from -26 dBm with ngspice's default tolerance (0.05 dB from the slower run at tt).
   * - R6
     - Trim switches in the reference legs never turn on (hv leg) or turn off at ss_cold (lv
       leg).
     - medium
     - Binary-weighted mirror fingers switched at their vss ends, gates straight from the pins.
     - Rows trim_d_steps and trim_o_steps over all 16 codes at five corners: every step lowers
       the current, smallest steps 0.77 LSB (driver) and 0.67 LSB (output stage). The circuit
       fault (two output trim bits swapped) is caught by trim_o_steps.
   * - R7
     - Header 1010 recurs at even shifts, and a lost edge keeps the old channel.
     - medium
     - One word per trst_n pulse, header 0111, a ninth edge idles (rtl/tac.sv).
     - testpin: code 6, a word with the enable low and a word with a bad header all leave tp
       idle (0.0001 mV). chain reads vcas and then idles on code 6. Row logic_bench: no failed
       check of 10,310,656, over every word pair with one to seven lost or extra edges (R22 has
       what the bench found on the way).
   * - R8
     - One cubic sets both IMD3 and compression, so a compressive residual at -33 dBc alone holds
       OP1dB near 7.9 dBm.
     - medium
     - The trim search at tt centres the corners' residuals (R21); with M2 kept in saturation
       (R12) the spread is narrow enough that every corner sits near zero.
     - imd3 prints the gain change between its windows: -0.043 dB (ss_hot), -0.006 (ff_hot),
       +0.019 (ff_cold), +0.024 (ss_cold), +0.031 (tt). The model bench prints the signed a3/a1
       at RF, from the chain model: the driver +2.93 to +4.47 1/V^2, the output stage -0.49 to
       -0.70 1/V^2, and the chain, cross terms included, +1.64 (ss_hot) to +3.13 (tt) 1/V^2 at
       the driver's gate. That small-signal cubic is expansive at every corner; at ss_hot and
       ff_hot the fifth-order terms turn the gain change at 2 dBm compressive. p1db prints the
       gain at 6 dB back-off against small signal. op1db 14.00 dBm worst, imd3 -46.61 dBc worst.
   * - R9
     - The driver's Cgd gives its gate a negative conductance near -1.2 mS at 1.8 GHz, which a
       kohm feed can't cancel, so K < 1.
     - medium
     - Rfeed1 of about 0.5 kohm to the decoupled mirror node.
     - Row k: least 5.69 at ff_cold on the extracted core. Rfeed1 had been raised to 1.6 kohm
       with the new driver and had to come back to 0.5 kohm once the core was extracted
       (doc/failures.md). The driver-only Re(Y) sweep at the gate has not been run.
   * - R10
     - vdd33 of 3.6 V puts 3.6 V across hv gates in the level shifters and gates of the mux.
     - medium
     - Mux gate rail one hv pmos diode below vdd33.
     - testpin prints the rail. With the weaker rail sink of R18 it reads up to 3.25 V (ff_hot,
       signoff sim testpin), under 3.3 V. The stress rows hold at every corner (R13).
   * - R11
     - With rppd 10% high the driver current drops, but the sense resistor rises by as much,
       so vs1 reads nominal and the tester leaves the trim alone.
     - high
     - Channel 7 is one unbiased rsense unit. The tester forces 30 uA with codes 7 and 5, takes
       the difference as the unit resistance and infers each stage's current through the fixed
       sense gains (5 and 25 since R20). The senses were rebuilt as pmos mirrors into rsense so that
       these gains hold over process.
     - Row sense_cal: 1.21% worst (ff_cold). ``make crossings`` (before the replicas doubled) at tt with rppd at wcs and bcs:
       0.79% and 0.65% (doc/crossings.md).
   * - R12
     - At ss_hot, vcas at 0.70 vdd33 (2.10 V) and M3's Vgs leave M2 a Vds of 0.69 V, mid falls to
       0.44 V at the current crest and M2 leaves saturation: OP1dB 7.49 dBm and IMD3 -29.26 dBc
       with a compressive residual (first chain, code 8/8).
     - high
     - The cascode gate comes from ip/cas_bias.spice, 0.46 V under vdd33: at 3.0 V that is M3's
       Vgs plus M2's Vdsat plus the crest drop. M3 is 800 um wide.
     - Row op1db: 14.00 dBm worst (ss_hot), 15.33 at tt. Row imd3: -46.61 dBc worst (tt), -49.11 at
       ss_hot. iq prints mid at every corner (1.24 V at ss_hot to 1.91 V at ff_cold).
   * - R13
     - At P1dB + 3 dB the driver's drain peaks at 2.18 V (tt) and 2.26 V (ff_hot), over LV-NMOS
       BVDSS; M3's \|Vgd\| reaches 3.65 V at ff_cold.
     - high
     - Interstage step-up (R20) and the cascode gate of R18. The plan's stress limits are the
       project's rows stress_hv_vds, stress_hv_vgd, stress_hv_vgs, stress_lv_vds and
       stress_lv_vgs, judged on the extracted core at every corner.
     - Rows at P1dB + 3 dB on the extracted core, worst of five corners: hv Vds 3.90 V and
       hv \|Vgd\| 3.39 V (ff_hot), hv \|Vgs\| 2.51 V (ss_hot), lv Vds 1.72 V (ff_hot), lv \|Vgs\|
       1.01 V (ss_hot). All met.
   * - R14
     - The residual cubic is compressive at every corner, and the trim's generator was not in the
       tree.
     - medium
     - ``make trim`` (tools/trim_search.py through tools/trim.toml) writes ip/trim.spice with every
       code tried; imd3 prints gain_change_db at every corner.
     - ``make trim`` chose driver code 3 at tt (gain change +0.0313 dB, -46.61 dBc). The CI run
       reads -0.043 dB at ss_hot, -0.006 at ff_hot, +0.019 at ff_cold, +0.024 at ss_cold and
       +0.031 at tt.
   * - R15
     - doc/gm_vgs.png swept M2 at 200 um while ip/ had 400 um.
     - medium
     - The sweep reads its sizes from ip/ and marks the iq bench's currents.
     - ``make sizing`` after the last sizes and trim: M1 320 um at 4.82-5.18 mA (gm/ID 10.1-11.9,
       gm3 > 0 at -40, 27 and 85 C), M2 400 um under M3 800 um at 21.0-21.4 mA (gm3 < 0). Only
       the tt process is swept.
   * - R16
     - Benches wired trim code 8 by hand and set vdd and vdd33 themselves.
     - medium
     - Every bench instances the IP through bench/dut.spice and ip/trim.spice; no deck sets vdd
       or vdd33, and bench/deck.py's compose states the corner's .param lines again after the
       bench body.
     - tests/test_deck.py::test_corner_supplies_win.
   * - R17
     - sensecal, refcheck, coil and biastrim had no row.
     - low
     - Each has its own row in signoff/dablin.toml (sense_cal, sense_cal_mismatch, sense_drain,
       coil_q_low, coil_q_high, choke_rdc, trim_d_steps, trim_o_steps).
     - Every bench of signoff/dablin.toml has a row and ran at five corners. sense_cal 1.21%
       worst, sense_cal_mismatch 4.81%, sense_drain 36.1 mV worst (ff_hot), coil rows met, trim
       rows met.
   * - R18
     - A vcas that only tracks M3's Vgs falls to 2.1-2.3 V at ff_cold, where the drain's peak then
       puts 3.9-4.1 V across M3's gate oxide.
     - high
     - vcas follows vdd33 with a fixed drop, 3.11 V at 3.6 V. It rises above the mux's gate rail
       at the fast corners, so the rail's sink was made five times weaker: the idle channels'
       pmos junctions can then leak no more than the sink draws (doc/failures.md).
     - Row stress_hv_vgd: 3.39 V worst (ff_hot). Row testpin (vcas is channel 4): 2.57 mV worst
       (ff_hot).
   * - R19
     - mid falls 0.25 V at the current crest whatever vcas is, so a 0.3 V rest offset leaves
       0.05 V at P1dB.
     - high
     - Offset sized from the crest drop and M3 widened to 800 um. At P1dB itself mid still dips
       under M2's instantaneous Vdsat at ss_hot: there the drain is at its knee as well, and
       holding 0.1 V at P1dB would move the compression into M3 for about 2 dB less OP1dB. The
       project's row m2_headroom holds 0.1 V at the two-tone test's peak envelope (8 dBm out)
       instead, and OP1dB at ss_hot is 14.00 dBm.
     - p1db prints mid's minimum, M2's instantaneous Vdsat (a copied finger outside the IP) and
       the margin at P1dB and at the envelope. Row m2_headroom: 0.39 V worst (ss_hot). At P1dB
       itself the margin is -0.08 V at ss_hot, +0.05 V at tt, +0.10 V at ss_cold, +0.35 V at
       ff_hot and +0.53 V at ff_cold, so the plan's 0.1 V at P1dB holds at three corners.
   * - R20
     - A 0.6 V driver swing at 1.32 V peaks at 1.92 V, and cutting the driver's load alone costs
       5.8 dB of S21.
     - high
     - A high-pass L-section (Cs 2.4 pF, L2 1.93 nH) steps the swing up about 2.4 times to M2's
       gate; M1 is 320 um at about 5 mA with its 1:10 mirror and a 1:10 replica; L1 0.8 nH with
       5 pF at the drain. On the extracted core Rfeed1 went back to 0.5 kohm and the input match
       was retuned.
     - Row stress_lv_vds: 1.72 V worst (ff_hot). Rows s21 23.96 dB worst (ss_hot), s11 -8.35 dB
       worst (ss_cold), k 5.69 worst (ff_cold), pq 86.76 mW at tt.
   * - R21
     - No code makes the residual expansive at every corner with the first chain's spread.
     - medium
     - The trim search aims at the gain change at tt that centres the corner spread. The spread
       comes from the chain model at five corners (``make model-spread``, tools/trim_spread.toml)
       and is written in ip/trim.spice with the run that made it.
     - Target +0.031 dB from the model's spread at code 6 (-0.021 dB at ss_hot to +0.041 dB at
       tt, model run at commit e87a18b); code 3 gives +0.0313 dB at tt. The CI run reads -0.043 dB
       at ss_hot, -0.006 at ff_hot, +0.019 at ff_cold, +0.024 at ss_cold and +0.031 at tt, and
       the model's spread at code 3 puts the next target at +0.033 dB, between codes 3 and 4.
   * - R22
     - The controller's bench (every word pair with one to seven lost or extra tck edges) finds
       frames that select a channel that no word of the frame asked for, for one tck period: a
       word with one extra edge on bit 1 shifts 0111_1100 in by its eighth edge and selects vcas,
       and its own last edge idles the mux again. The plan says that a miscounted frame never
       reads a wrong node.
     - low
     - None in the logic. sel is registered, so the wrong channel lasts 100 ns at 10 MHz, and the
       mux always settles idle or on the channel asked for. The tester reads tp only after the
       frame is complete, and a frame that went wrong reads the idle level. The datasheet states
       the rule in that form.
     - Row logic_bench: 0 failed checks of 10,310,656 against the reference model, which predicts
       every stray selection (32,270 cases, printed as stray_cases). logic_reset: no unknown sel
       bit after reset from unknown inputs. The logic fault (header compared one bit short) is
       caught by logic_bench.
   * - R23
     - The chain model as planned (each stage's polynomial from a DC sweep, joined by the AC
       run's interstage gain) reads -36.1 dBc at tt and -34.9 dBc at ss_hot against -45.1 and
       -47.9 dBc on the transistors. From gate to gate the transistors expand 0.20 dB at
       -16.3 dBm of drive where the DC polynomial gives 0.31 dB, and the output stage compresses
       0.073 dB where its polynomial gives 0.043 dB.
     - high
     - The part that only acts at RF (the gate capacitances' bias dependence, which detunes the
       interstage, and the drains' swing) is as large as the residual that the cancellation
       leaves. Each stage adds an odd envelope term with complex coefficients, fitted to its
       gain in a single-tone run of the chain at six levels. The model bench runs the DC sweeps,
       the AC run, the single-tone run and the imd3 bench's transient at every corner.
     - Row model_imd3 at five corners (see the README's results).
   * - R24
     - The same chain in two views: at tt the schematic reads S21 20.04 dB and S11 -7.48 dB with
       its gain peak at 1.7 GHz, the extracted core 26.04 and -13.2 dB. The kit's PSP model adds
       its gate-resistance offset once per instance, and the schematic wrote each RF device as
       one instance of 80 to 200 fingers while Magic extracts every finger; the schematic's
       pre_layout=1 also counted the layout's capacitance twice. imd3, model, select, the trim
       search and the records ran the schematic.
     - high
     - The schematic writes every RF finger as its own instance with the extracted junction
       areas and pre_layout=0, and the drawn gate straps (2.15, 4.36 and 8.71 ohm, a third of
       each Metal1 bar) stand beside the core for both views. imd3, model and select run the
       extracted core; the trim search and the model's spread were made again on it.
     - Rows views_s21 and views_s11 (bench views, which also prints each stage's Y-parameters
       in both views), tt. doc/failures.md has the before and after.
   * - R25
     - hv \|Vgd\| was held to 3.6 V, a figure the kit does not give (hv VGS at most 3.3 V). M3
       read 3.39 V at ff_hot at P1dB + 3 dB, and the mux's gate rail 3.37 V at ff_hot with
       vdd12 at 1.08 V.
     - high
     - M3's gate follows part of the drain swing through 0.2 pF into a 5 pF vcas decoupling;
       the mux rail is fed from vcas through 5 kohm in place of a diode below vdd33. The stress
       figure is now read at exactly P1dB + 3 dB, between the two input steps that bracket it,
       where it was read at the nearest step (up to 1.5 dB off).
       testpin saves every channel's two gate nodes and prints the highest (3.252 V at ff, 85 C,
       1.08/3.6 V, the same with a 1 ns step); the 3.37 V seen during the rail's rework is not
       seen on the present mux.
     - Rows stress_hv_vgd and stress_hv_vgs at 3.3 V, mux_rail, mux_rail_low_vdd, mux_gate and
       mux_gate_low_vdd, at every corner; p1db and testpin at the crossings (doc/crossings.md).
   * - R26
     - Crossings ran only the short benches, at an older trim, and p1db and imd3 never ran at
       a crossing. At ss, -40 C and 1.32/3.6 V the driver drain peaked at 1.83 V.
     - medium
     - p1db and imd3 join the crossing set, with ss at -40 C and 1.32/3.6 V added to its corners,
       and ff at 85 C with the supplies apart (1.08/3.6 V). At e1972a7 the driver's drain peaked
       at 1.852 V (ff_cold_wcs) and 1.807 V (ss_cold_high). Its feed now drops about 40 mV
       through 9 ohm of rppd, with its own 80 pF return under L1 (L1 0.855 nH), and more as the
       driver's average current grows past compression: 1.714 V worst at the crossings (ff_cold_wcs).
       PAE at ss_hot_bcs reads 19.74% against the stretch row's 20% and stays open.
     - make crossings on commit 9287dc1, the circuit and trim of the final commit, with p1db at
       ss_cold_high again on 4301b47 (doc/crossings.md); the misses in signoff/pending.
   * - R27
     - The model's envelope terms are fitted to a single-tone run of the same chain that it is
       compared with, so model_imd3 is an in-sample residual.
     - medium
     - The chain is cut between the interstage and the output stage's gate strap. Each stage's
       sweep, AC run and single tone come from a deck of that stage alone with its real source
       and load (bench/model_driver.sp, bench/model_output.sp); no run of the whole chain enters
       the fit. make model-check compares the model with the transistors at driver codes 5 and 10
       and at 5 dBm per tone.
     - Row model_imd3 (signoff sim of the model bench at b3d10f5, extracted core): 0.93 dB at tt,
       2.02 dB at ss_hot, 0.54 dB at ff_cold. make model-check at tt: 1.38 dB at 5 dBm per tone,
       1.20 and 1.13 dB at codes 5 and 10 with the blocks rerun, 0.38 and 0.44 dB with the
       envelope terms kept from code 14; at ss_hot 1.02, 0.43 and 1.11 dB, or 0.43 and 0.42 dB
       kept (doc/records/model_check.csv, 73018d6).
   * - R28
     - The datasheet's DC trim holds the driver current and not the cancellation; the RF-best
       driver code sits at the end of the range at four of five corners.
     - medium
     - The driver range is re-centred (22 um diode base, 2.55 um fingers: 6.89 mA at code 0,
       4.15 mA at code 8, 3.18 mA at code 15 at tt) and the fixed driver code is the one of
       lowest worst IMD3 over the five corners (make trim: code 6). A tester's rule sets both
       codes from one DC reading at the fixed codes (bench/trim_rule.py): the output code holds
       the inferred output current, and the driver code is a line in vg1 and vg2, fitted on the
       model at every driver code at the five corners and seven crossings (make trim-rule,
       bench/trim_rule.toml), never under 3 (R39). trimread applies the rule and the trimrule
       bench runs the two-tone transient at its codes; a patch that turns the output ratio
       upside down is a planted fault that trimread_output catches. The model's best codes run
       from 2 (tt_res_wcs) to 11 (ss_hot_bcs), so tt's best (3) is not at mid-scale.
     - Row trimrule_imd3 (signoff sim at e8a6381, extracted core): -54.35 dBc at tt, -53.28 at
       ss_hot, -48.47 at ss_cold, -57.04 at ff_cold, -58.62 at ff_hot, against -50.30, -46.86,
       -46.00, -52.02 and -59.01 at the fixed codes (make trim at ddfcf2e). make trim-record is
       built but not run (signoff/pending).
   * - R29
     - Quiescent power follows 1/rppd, about 99 mW at tt with rppd at bcs.
     - medium
     - The rule's output code holds the output stage's current at its tt reading, 21.57 mA
       inferred, over rppd's spread: code 14 with rppd at bcs and 3 at wcs.
     - Row trimread_output (signoff sim at 74466e8): 21.36-21.63 mA at the five corners, least
       at ff_hot. Row trimread_pq_res in the crossing set (make crossings): 89.25 mW at
       tt_res_bcs and 88.39 mW at tt_res_wcs, against 99.85 mW at tt_res_bcs at the fixed codes
       (signoff sim of trimread at 66d08db).
   * - R30
     - S11 had 0.35 dB of margin at ss_cold; the calibrated sense reads 4.81% against 5%.
     - low
     - Lin from 10.5 to 9.8 nH centres the input match over the cap corners. The sense then read
       6.44% in CI at one seed, once other devices changed the draws; both replicas are now
       written one instance a finger, as the stages are, so the kit's once-per-instance length
       draw averages over their fingers (4.95% worst of the same 10 seeds, doc/failures.md).
       Five more devices moved the draws again (5.98% at seed 2 in the CI run of 9255417); the
       driver's replica is now sixteen fingers, 1:5 (4.22%), and the lift loop's start-up moved
       the draws once more (4.82% at seed 2, signoff sim sensecal at tt). The replica's area
       carries most of the error; more area costs quiescent power (doc/failures.md).
     - Row s11 at five corners, sparam at the crossings; row sense_cal_mismatch.
   * - R31
     - The driver's gate-drain voltage had no row. At ff_hot at P1dB + 3 dB of input d1 peaked
       at 1.575 V while g1 swung down to -0.19 V, so \|Vgd\| reached 1.70 V against the kit's lv
       rating of 1.65 V (process specification, sections 2.1-2.6), 1.74 V at ff_cold_wcs.
     - high
     - p1db prints lv_vgd_max_v, read at exactly P1dB + 3 dB. The output stage compresses first,
       so the gate's swing there is set by the gain after the gate, and less step-up in the input
       match only moves P1dB to a higher input. The drain feed Rdd1 went from about 10 to 18.5 ohm
       of rppd: it drops about 80 mV at rest and about 0.4 V at the 22-24 mA that the driver
       averages 3 dB past compression, where the peak comes. No wider driver was needed.
     - Row stress_lv_vgd at five corners: 1.503 V worst at ff_hot (CI run of 09d2b42). p1db at
       the seven crossings on commit 26febc9, which has the new drain feed: 1.480 V at ff_cold_wcs
       (doc/crossings.md).
   * - R32
     - The cascode gate carries RF (vcasin 2.66-3.47 V at ff_hot at P1dB + 3 dB), and channel 4
       of the mux and its gate rail took it directly: channel 4's idle pass nmos saw 3.445 V.
     - high
     - Channel 4 and the output sense read vcasdc, vcas through 2 kohm of rppd and 2 pF (40 MHz,
       20 mV of ripple left at ff_hot). The mux rail has its own tap under vdd33 (R37). p1db saves
       every node of the mux's devices and prints mux_rf_max_v, the largest gate-drain,
       gate-source, drain-source or gate-body voltage of any of them.
     - Row mux_rf at five corners: 3.120 V at ff_hot, channel 4's pass nmos at DC (CI run of
       09d2b42); 3.121 V at ff_hot_split (p1db at the crossings on 26febc9).
   * - R33
     - On a machine whose python3 is externally managed (PEP 668), .ci/run stopped at its first
       pip install.
     - medium
     - make venv builds build/venv from requirements.txt with the system's python3; .ci/run and
       the Makefile put its bin first on PATH, so every python3 that signoff starts is its own.
     - A fresh clone with PATH holding only the system's folders (/usr/local/bin, /usr/bin, /bin)
       and an empty HOME: make venv, make test (239 passed) and make layout.
   * - R34
     - A trim finger whose bit was off hung between an off switch and its mirror, held by
       leakage alone; the operating point at ss_cold with a mismatch draw failed.
     - medium
     - Each trim finger's source is on vss and its gate is switched: an hv pass joins it to the
       mirror while its bit is high, an lv pull-down holds it at vss while the bit is low. A trim
       buffer outside the drawn core gives each pin's complement for the pull-down and shifts the
       pin onto a rail under vdd33 for the pass. While vdd12 is absent a weak pull-down in each
       shifter turns every pass on, so no gate floats then either.
     - Row output_current_mismatch (iq, 10 samples at ss_cold): 18.35 mA worst (CI run of
       09d2b42); core.toml's DRC, LVS (406 devices) and mirror ratios; biastrim's rows. The
       operating point at ss_cold with a mismatch draw no longer fails outright, but one seed of
       ten and the nominal draw fall back to a transient operating point (signoff/pending).
   * - R35
     - CI took 86 minutes; the two-tone runs held about 60% of its CPU.
     - medium
     - Tones at 2.40 and 2.42 GHz on a 20 MHz grid, 50 ns windows, 25 ns of settling after the
       start and 20 ns after the level step (145 ns in place of 231 ns); the model's block runs
       beside its transistor run; shorter select windows.
     - make twotone-record (doc/records/twotone_windows.csv, on e8072a4): 50 ns against 100 ns
       windows 0.020 dB at tt and 0.052 dB at ss_hot; the tones' move 0.15 and 1.35 dB; CPU of one
       run 450 against 696 s at tt. CI took 64 minutes in the run of 09d2b42 (README, Cost),
       over the 55 minutes aimed at: the trim buffer made biastrim slower, and the new rows at the
       output codes added four runs.
   * - R36
     - With vdd33 up before vdd12, every mux channel could turn on.
     - low
     - A weak pull-down (about 60 nA, biased from vg2) on each channel's on node sets the level
       shifter's off state. Without it startup read vcas 160 mV low and tp at 308 mV (tt).
     - Row mux_idle_unpowered: the largest pass-device drive in both vdd33-first cases once
       vdd33 has settled, 0.19 mV worst (ff_cold, CI run of 09d2b42).
   * - R37
     - vcas's drop follows the output code, and the mux rail followed vcas: at code 15 and ff_hot
       the rail and the selected gate reached 3.279 and 3.304 V each time a channel turned on.
     - low
     - The rail has its own tap of the cascode bias with 35/30 of its drop and 10 pF, so it rests
       about 0.08 V under vcas: 3.190 V rail and 3.206 V gate at the same corner and code.
     - Rows testpin_codes, mux_rail_codes and mux_gate_codes at codes 0 and 15, ss_cold and ff_hot:
       3.03 mV, 3.189 V and 3.202 V worst (ff_hot, CI run of 09d2b42).
   * - R38
     - doc/failures.md held two sections twice, one copy stale.
     - low
     - One true copy of each.
     - Reading.
   * - R39
     - The rule set driver code 1 or 2 at ff_cold_wcs; S11 read -7.10 and -7.74 dB.
     - low
     - No driver code under 3; the fit scores codes 3-15.
     - Row rule_s11 (tools/crossings.toml): -8.36 dB worst, ff_cold_wcs.
