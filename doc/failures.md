# Design failures

Each note gives what failed, why, and what we changed. Every figure is from the schematic, from
the single-bench runs (signoff sim, tt unless a corner is named) made when the failure was met,
unless the note names another run.

## Output stage with 50 fingers needed 1.5 V of Vgs
The first cascode pair had 50 fingers of 4 um per device. At 21 mA it sat at gm/ID near 1.8 and
needed about 1.5 V on the gate, leaving no headroom for the mirror. We doubled it to 100 fingers
(400 um), which brings M2 back to a Vgs near 1 V.

## Driver mirror ratio 14.8 instead of 10
MB1 runs at about 0.56 V of Vds and the driver at 1.2 V. At L = 0.13 um the drain-induced barrier
lowering makes the driver carry about 1.5 times the current that the width ratio gives. We kept
the short diode for matching and set the reference current and the diode width from the simulated
ratio instead of the drawn one.

## Trim steps of 2.5 LSB from mixed finger widths
The first trim fingers were single fingers of 0.345, 0.69, 1.38 and 2.76 um. Narrow fingers carry
less current per micron, so the step from code 7 to code 8 was 2.5 LSB. Every trim finger now has
the same width and the bits are made of 1, 2, 4 and 8 fingers.

## hv trim fingers under the kit's minimum width
The output-stage LSB finger was 0.23 um wide, below the 0.3 um minimum of sg13_hv_nmos. The
fingers are now 0.3 um wide and 0.6 um long, so each counts as about 0.23 um of the 0.45 um base.

## Residual cubic compressive over the whole driver trim range
With the driver at 2.6 mA, the two-tone bench showed the gain falling between its two levels
(-0.05 to -0.09 dB) at every driver code, so the output stage's cubic dominated and R8's
expansive residual could not be chosen. The driver's share goes as 1/(I1 Z1)^2, so we lowered the
driver's reference (n = 1.5) and widened MB1 to move the null inside the trim range.

## Trim bench stalled on pulse sources
The first trim bench drove its pins from periodic pulse sources and stopped with 'timestep too
small' at the second period of the LSB. The same edges written as PWL run cleanly, so every
logic source in the benches is a PWL.

## Controller co-simulation runs once per ngspice process
d_cosim can't start Icarus a second time in one ngspice process, so any bench that needs an AC
point and a transient, or several channels, runs one ngspice process per simulation from a
Python command bench.

## Icarus misses a reset that is low at time zero
A reset held low from the start gives Icarus no edge, so the controller's outputs stayed unknown.
The output bridges map unknown to 0 V. The benches that shift words (testpin, sensecal, chain)
pulse trst_n before the first word, as the tester does. select holds trst_n low through power-up
and releases it at 5 us, so its controller gets its first edge there and its words follow it.

## Variable and figure names in ngspice control blocks
ngspice reads a minus sign inside a vector name as subtraction, and a failed measure keeps its old
value. Figures use underscores only, and each bench prints only measures that it checks.

## Sense replica read low with a pmos diode
The first replica read-out mirrored the replica's drain through a pmos diode whose share of the
current was not counted, so vs1 read several percent low. The read-out now runs an equal-density
pmos pair fed from a replica finger on the same gate.

## Bias reference stalled at start-up
A start-up transistor that pulled the pmos gate line straight to vss held it there and stopped
the core at a few hundred mV. It now dumps into the reference resistor, and the start-up node is
clamped so the hv device never sees more than 3.3 V on its gate.

## Calibrated stage currents off by 10% at the fast corners
With the tester's calibration through code 7 and code 5, the inferred driver current still read
9.7% high at ff_hot and the output stage's 5.9% at ff_cold. The replicas' drains sat about 50 mV
below vdd12 and vdd33, and the read-out copied that small drop through a pmos pair whose Vgs
offset and current densities drifted with process, so the sense gain was no fixed ratio. Each
replica now feeds a wide hv pmos mirror into four rsense units. The driver's replica keeps its
drain at vdd12 through an hv cascode whose gate sits one matched Vgs above vdd12, because the
thin-oxide device's current moves about 1% per 10 mV of Vds. The output replica needs no such
help, since its own cascode holds its lower device. The worst calibrated error in the CI run of
commit ad61da9 is now 1.6% (ff_cold, driver), and the sense gains are plain device and unit counts (2.5 and 25).

## ngspice hung in the controller's co-simulation
Two CI runs from fresh clones under /tmp stopped in the command benches (select, then imd3 at
four corners): ngspice slept at the first transient step with both of its threads, its own and
Icarus's, waiting on condition variables. With eight runs side by side, the imd3 deck hung in
about one run in four while sim_args held the clone's absolute path to tac.vvp, and in none of
56 runs with a relative name linked into the run folder, which is how signoff runs the plain
decks, and which never hung. We did not find the cause inside ngspice's Icarus shim. The command
benches now link the compiled controller into their run folder and name it relative to it. They
also watch ngspice's CPU time, kill a run whose CPU time has not moved for a minute, and start
it once more, and a second hang fails the bench.

## M2 in triode at the current crest (ss_hot)
With vcas from a divider at 0.70 vdd33 (2.10 V at 3.0 V), M3's Vgs of 1.41 V left M2 a Vds of
0.69 V. At the current crest mid fell to 0.44 V, M2 left saturation well before the drain reached
its knee, and the residual cubic turned compressive: OP1dB 9.77 dBm and IMD3 -31.6 dBc at ss_hot
(CI run of ad61da9). The cascode gate now sits 0.55 V under vdd33 (ip/cas_bias.spice) and M3 is
800 um wide. In the corner runs of this change (signoff sim p1db and imd3 at five corners,
schematic, trim code 6/8, cascode bias at vdd33 - 0.6 V with M3 600 um) ss_hot read OP1dB
12.52 dBm and IMD3 -39.5 dBc with an expansive residual (+0.0054 dB at code 6).

## vcas above the mux's gate rail
A first cascode bias with a larger offset current put vcas at 2.57 V at ss_hot, about 0.35 V over
the mux's gate rail. The test-pin error on vcas grew to 12.1 mV (signoff sim testpin, ss_hot),
because vcas itself drooped by 11.8 mV when selected: tp then forward-biased the tp-side junctions
of the seven idle channels' pmos gates, whose bodies sit on the rail. Moving channel 4's pmos body
to vdd33 made it 14.9 mV, which pointed at the idle channels. The leak flows into the rail,
which only its sink can draw off, so the leak is as large as the sink current (0.3-1.5 uA through
a 0.5 x 10 um device). A sink five times longer holds the leak, and the droop, to a fifth: with
vcas at vdd33 - 0.49 V the error at ff_hot fell from 15.6 mV to 2.5 mV (signoff sim testpin,
extracted core), and the rail, lifted by the weaker sink, reads 3.25 V there, under the 3.3 V
that the mux's gates may see.

## Negative drain conductance on the extracted core
With the drawn core in the chain, K fell to -1804 at 10 GHz at tt (signoff sim sparam, extracted
core, M3 800 um), with |S22| above 1 from 6.6 GHz up. The drawn M3 couples d3 to mid through 124 fF
of finger metal, which the schematic's device model does not hold. Through M3's gm that coupling
gives the drain a negative conductance near -2.5 mS above 6 GHz. Taking that one capacitor out of
the extracted netlist brought K back to 8.4, and an RC snubber at d3 (150 ohm, 150 fF) does the
same in the circuit: K 6.0 worst (ff_cold), for 0.8 dB of S21 at tt.

## Driver gate conductance negative below the band after the step-up
The first high-pass step-up (series Cs, shunt L2 at M2's gate) kept a 4.5 nH L1 at the drain.
In exploratory S-parameter decks of the schematic at tt, |S11| rose to 1.10 near 1 GHz and K
went negative, and the gate admittance of the 320 um driver with a 1.07 kohm Rfeed1 read
-1.8 mS at 1.1 GHz. L1 resonated with Cs and the drain capacitance just below the band, and the
drain load there was inductive and high, while the driver's gm and Cgd had both grown 2.7 times.
Cutting L1 to 1.45 nH (commit c73e354) brought K back to 6.7 or more, but Rfeed1 had to stay
below 0.87 kohm and S21 fell to 17.4 dB at ss_hot (sparam, schematic). The drain now has a tank
of low L/C ratio (L1 0.8 nH, Cd1 5 pF), which keeps the drain load small on both sides of the
band. With it Rfeed1 went to 1.6 kohm, K is 10.8 or more and S21 19.8 dB at ss_hot (commit
206f575, sparam at five corners, schematic).

## Residual cubic compressive at every trim code behind the step-up
With the interstage of commit c73e354, the trim search at tt read IMD3 of -39.5 dBc at every
driver code from 0 to 14, with the gain falling by 0.114 to 0.130 dB between the two-tone
windows, so no code was expansive and the trim had almost no grip. The drain impedance was
20.4 ohm at 4.8 GHz against 9.3 ohm at 2.4 GHz (exploratory AC deck, tt), so the driver's second
harmonic reached M2's gate through the high-pass section, stepped up like the carrier. We take
its product with M2's own second-order term to be what swamped the driver's cubic. The drain tank
of the note above brings the drain to 7.3 ohm at 4.8 GHz. The same search on commit 206f575 reads -49.0 to
-57.2 dBc, with the gain change crossing zero between codes 8 and 9.

## Driver gate unstable on the extracted core
The step-up interstage was tuned on the schematic with Rfeed1 at 1.6 kohm (K at least 11.4).
With the drawn core, whose fingers are simulated one by one with less gate resistance and with
9 fF of drain-to-gate wiring, K fell to -52 near 1.5 GHz and S11 to -3.2 dB at tt (signoff sim
sparam, extracted core). Rfeed1 is back at about 0.5 kohm (R9), and Lin and Cin were retuned to
10.5 nH and 75 x 75 um: K 6.1 worst (ff_cold) and S11 -9.1 dB worst (ss_cold) in the same run
at five corners.

## M3's gate-drain voltage against the mux rail
With vcas at vdd33 - 0.55 V, M3's |Vgd| reached 3.64 V at ff_cold at P1dB + 3 dB (signoff sim
p1db, extracted core), over the 3.6 V of the stress row. A smaller drop (0.49 V) brought it to
3.58 V but put vcas 0.2 V over the mux rail at ff_hot, and the test-pin error rose to 15.6 mV.
With the weaker rail sink of the mux (above) the drop is now 0.46 V.

## Start-up bench stalled at a crossing
At ff_cold with wcs passives (make crossings) the startup bench stopped with 'timestep too small'
on the trim pin trim_d3, 567 us into its transient, with the pins at 1 pF behind 50 ohm. At 10 pF
the same run completed and read 100%.

## Calibrated stage currents over mismatch
Row sense_cal_mismatch holds the inferred stage currents within 5% over 10 mismatch samples at
tt. With the driver replica at 12 um (1:10) the worst sample read 5.48% (signoff run of commit
a48fc92, extracted core). At 16 um and 1:20 it read 6.63% on the driver and 5.02% on the output
stage (CI run of commit 6219eb6). The error is the replicas' own Vth mismatch:
16 x 0.13 um at gm/ID near 11 gives about 3.5% per sigma. Doubling each replica's gate area, at
about 2 mW more from vdd33 for the output one, is the next attempt, and the row stays pending
until then.
The third attempt doubled both replicas' gate area (driver replica 32 um at 1:10 behind a 2:1
pmos mirror, output replica 16/32 um at 1:25 behind 4:1, so the sense gains stay 5 and 25).
The worst of the same 10 seeds is now 4.81%, on the output stage (signoff sim sensecal at tt
with 10 samples, extracted core), and quiescent power rose from 83.9 to 86.3 mW at tt.

The CI run of 3f4c426 read 6.44% on the driver at sample 10 with the replicas unchanged: the
gate straps, the cascode's feedback capacitor and the mux's rail resistor added devices ahead of
the senses, so each sample drew other numbers. Over those 10 samples the driver's signed error
spread by 2.5% (one sigma), more than the 2.1% that its Vth mismatch gives (3.9 mV um over
32 x 0.13 um at gm/ID near 11). The kit also draws a length offset of 2 nm once per instance,
1.5% of the current at l 0.13 um, and the replica was one instance of eight fingers while the
driver's 80 fingers, each its own instance, average theirs away. Both replicas are now written
one instance a finger, as drawn stages are: the same seeds read 4.95% worst (driver, sample 4)
and a spread of 2.2% (signoff sim sensecal with 10 samples, tt, extracted core). The row is met
with 1% of margin at one sample; a replica twice as large again would cost about 2.5 mW at tt,
where quiescent power reads 86.76 mW of 90.

## Chain model from DC sweeps alone, 9 to 14 dB off
The first model took each stage's polynomial from its DC sweep and joined the stages with the
AC run's interstage gain, as planned. At 2 dBm per tone it read -36.1 dBc at tt and -34.9 dBc at
ss_hot against -45.1 and -47.9 dBc on the transistors, with an expansive residual four times too
large (gain change +0.18 dB against +0.04 dB at tt). A single-tone run of the chain at three
levels showed why: from the driver's gate to M2's gate the transistors expand by +0.20 dB at
-16.3 dBm of drive, where the DC polynomial says +0.31 dB, and the output stage compresses by
-0.073 dB, where its polynomial says -0.043 dB. The part that a DC sweep cannot see (the gate
capacitances' dependence on bias, which detunes the interstage, and the drains' swing) is as
large as the residual that the cancellation leaves. Each stage now carries an odd envelope term
with complex coefficients, fitted to its gain in a single-tone run at five levels after the
polynomials have taken their share. The model then read -44.2, -47.1, -45.6, -50.2 and
-51.4 dBc at tt, ss_hot, ss_cold, ff_cold and ff_hot, within 0.92 dB of the transistors (signoff
sim of the model bench at five corners, schematic with the core's capacitances).

## Model's AC run at a different bias from its sweeps
The model's first block deck ran the DC sweeps and the AC run in one ngspice process, with the
controller replaced by tied select lines. At ss_cold ac's own operating point fell back to a
transient one and read 23.18 dB of gain where the imd3 bench's AC run of the same chain reads
20.28 dB, so the model's drive was 2.9 dB off and its envelope fit diverged. The AC run now has
a deck of its own, with the controller in place as in the imd3 bench, and the model refuses a
single-tone run whose small-signal gain differs from the AC run's by more than 0.2 dB.

## select never selected a channel
The select bench held trst_n low from time zero and released it once before its word. The
controller's co-simulation sees no edge in a reset that is low from the start (the note above),
so its frame counter stayed unknown and the word never loaded: sel4 read 75 nV with code 4
shifted in, and tp stayed idle (signoff sim select at tt, checked with the select lines saved).
The shifts that the bench printed (7e-05 dB and 5e-05%) were the solver's noise between two idle
windows. select now pulses trst_n after power-up, as the other benches do, and fails when the
chosen select line has not gone from low to high with the word. The shifts it reads now are
0.0017 dB and 0.026% at tt, both on code 1 (vg2).

## Schematic and extraction 6 dB apart
At tt the schematic read S21 20.04 dB and S11 -7.48 dB with its gain peak at 1.7 GHz, the
extracted core 26.04 dB and -13.2 dB, and the IMD3 rows, the model and the trim search stood on
the schematic while S21, S11, K and P1dB stood on the extraction. Two things differed. The kit's
PSP model adds a gate-resistance offset RGO once per instance (40 ohm for sg13_lv_nmos with
rfmode=1, 35 ohm for sg13_hv_nmos, with a sheet term of 3 and 20 ohm/sq, in the kit's MOS
parameter files) and does not share it among fingers. The schematic wrote M1, M2 and M3 as one
instance of 80, 100 and 200 fingers, so each carried the whole offset, while Magic extracts every
drawn finger as its own instance, so the extraction carried a 80th to a 200th of it. The schematic
also ran with pre_layout=1, whose overlap, charge-length and fringe terms estimate the layout's
capacitance on top of the estimated wire loads, which were already the extraction's. Neither view
held the drawn gate straps' resistance.

Both views now carry the same circuit. The schematic writes every RF finger as its own instance,
in groups of ten, with the junction areas that Magic reads (0.76 um2 and 4.38 um a side) and
pre_layout=0, because the drawn core's capacitances come in as the estimated wire loads. The gate
straps are Metal1 bars 0.7 um wide fed at one end, with one poly contact a finger. At 110 mohm/sq
(kit process specification, section 2.13) they are 6.5, 13.1 and 26.1 ohm over 41.1, 83.3 and
166.3 um, and a bar loaded evenly along its length acts as a third of that, so the top level puts
2.15, 4.36 and 8.71 ohm of the kit's Rparasitic between each core pin and its net, for both views.
signoff's RC extraction (parasitics = "rc") gave each gate net a single node with no resistance
while it split the drain and source buses into about 5,600 resistors, so it was not used. The
views bench now reads S21 within 0.006 dB and S11 within 0.07 dB, and each stage's Y-parameters
within 1% (signoff sim views, tt).

## Test-mux gate rail over the hv gate rating
The mux's gate rail sat one hv pmos diode below vdd33, with a sink gated from vdd12, so the
diode's drop fell with vdd12. It read 3.27 V at ff_hot and 3.37 V there with vdd12 at 1.08 V
(testpin), over the 3.3 V that the kit's process specification (sections 2.4 and 2.5) allows on
an hv gate. The rail is now fed from the cascode gate bias through a 5 kohm rppd, so it sits at
vcas (3.13 V at 3.6 V) whatever vdd12 is, and tp can't rise above the idle channels' pmos gates
and bodies when vcas is selected. testpin reads a rail of 3.18 V and an error of 2.19 mV at worst
(ff_hot, with vdd12 at 1.32 and at 1.08 V).

## M3's gate-drain voltage over the kit's hv rating
The kit's process specification (sections 2.4 and 2.5) allows 3.3 V between an hv gate and its
other terminals, and M3's |Vgd| read 3.39 V at ff_hot at P1dB + 3 dB (p1db, extracted core), with
vcas held still by its decoupling while the drain swung. A cascode gate that follows part of the
drain swing lowers the peak: 0.2 pF of MIM from d3 to the vcas pin, into a vcas decoupling cut
from a larger MIM to 5 pF (57.7 um a side), gives the gate about 4% of the drain swing. The same
run now reads 3.06 V worst (ff_cold) and the stress row holds 3.3 V (signoff sim p1db, five
corners, extracted core); S21 reads 22.67-27.42 dB and K at least 3.1 in the sparam run at the
same five corners.

## Stress read at the nearest step
p1db first took the device peaks from the input step nearest to P1dB + 3 dB, so the figure moved
by up to a step's worth (1 dB of drive) with the corner's P1dB. bench/p1db_post.py now reads each
peak at every step and interpolates it at exactly P1dB + 3 dB of input; its tests hold a ramp
with a known answer and peaks given in either order.

## S11 margin at ss_cold
S11 read -8.35 dB at ss_cold in the CI run of 85e377c, 0.35 dB inside its limit. With the gate
straps in place Lin went from 10.5 to 9.8 nH, which moves the match's centre up: S11 now reads
-10.74 dB worst at the five corners (ss_cold) and -10.1 dB at the crossing ff_cold_wcs (signoff
sim sparam, extracted core).

## Cost of the drawn core in the two-tone benches
Once imd3, model and select ran the extracted core (380 single-finger PSP instances in place of
three), the CI run of 3f4c426 lost one imd3 mismatch sample and three of the model's five corners
to the 30-minute limit of a run. One imd3 run at tt takes about 14 minutes alone on this machine
with ngspice's own sparse solver; KLU, its other solver, gives the same time points with v(rfout)
within 1 uV in three quarters of the time (30 ns of the tt run, both solvers). The two-tone
benches now use KLU, and the imd3 and model benches state the minutes that they need.

## Fault patch stale after a rename
The gate straps renamed the net between Cs and L2 to g2in, and the planted fault that shrinks Cs
(tests/faults/cs_decimal.patch) no longer applied: signoff's faults check failed on the patch
(CI run of 3f4c426). The patch is now made against the current top level.
The driver drain's feed (4cc5f4f) changed the lines above Cs and the patch's context with them;
`git apply --check` on every patch under tests/faults found it before CI, and the patch was
made again.


## Driver drain over 1.8 V at the cold high-supply crossings
With its choke fed straight from vdd12, the driver's drain sat at 1.32 V at the high supply and
peaked at 1.852 V (ff_cold_wcs) and 1.807 V (ss_cold_high) 3 dB past compression, over the 1.8 V
of row stress_lv_vds (crossings run of e1972a7). The feed now drops part of that:

- First try: 20 ohm of rppd from vdd12 with 20 pF under the choke. S21 fell 3 dB at ss_cold_high
  (p1db's small-signal gain 24.1 dB against 27.2 dB): 20 pF at 2.4 GHz reads 3.3 ohm of
  reactance in series with L1's 12 ohm, 0.22 nH off the 0.8 nH that the drain's tank was tuned
  with against a stiff supply.
- Second: 80 pF (four 20 pF plates) and L1 0.855 nH, which gives the drain the same reactance
  at 2.4 GHz. The peak fell to 1.40 V at ss_cold_high and 1.42 V at ff_cold_wcs, but OP1dB fell
  by 0.8-1.0 dB: the driver's average current grows with drive past compression, so 20 ohm
  pulls the drain's centre down by a further 0.2-0.3 V and the driver reaches its knee. p1db at
  ff_hot did not finish within its 30 minutes (seven runs side by side).
- Kept: 9 ohm (rppd w=20 um, l=0.5 um) with the same 80 pF and L1. Quiescent drop about 45 mV at code 2 (5 mA), about 40 mV at code 14.
  p1db reads lv Vds 1.582 V and OP1dB 14.54 dBm at ss_cold_high, 1.603 V and 14.98 dBm at
  ff_cold_wcs (signoff sim p1db at each crossing, extracted core, trim code 2/8); S21 at tt
  24.89 dB against 25.07 dB before (sparam, 80 pF and L1 0.855 nH). imd3 at tt reads -49.82 dBc
  at code 2 (gain change +0.014 dB). The driver replica's drain follows the same node, so the
  sense still reads the driver at its own Vds.

## Chain model 5 dB off at ss_hot on the extracted core
Once the model ran the extracted core, it read IMD3 5.14 dB off the transistors at ss_hot
(-54.45 against -49.31 dBc, limit 3 dB) and 0.41-1.35 dB at the other corners (CI run of
e1972a7). Its single-tone fit left a residual of 0.0023 at ss_hot, three to ten times the other
corners': two envelope terms (b3, b5) could not follow the stages' gain over the five fitted
levels there.

- Attempt 1 (CI run of e1972a7): b3 and b5, as built: 5.14 dB.
- Attempt 2: a third term, b7 (kept in model/chain.py). Refitted from the raw files of the same
  CI run, the residual at ss_hot falls to 0.00015 and the model reads -50.83 dBc (1.52 dB off);
  the other corners read 0.44-2.01 dB off (ff_hot the largest). At a3e2e0e (the driver drain's
  9 ohm feed, trim code 14/8 from the spread of the b7 model) signoff sim of the model bench
  reads 0.65 dB at ff_hot but 11.68 dB at ss_hot: -64.45 against -52.78 dBc, residual 0.0009.
  The model puts a near-null of IMD3 (gain change -0.012 dB) where the transistors read
  +0.013 dB.
- Attempt 3: a fourth term, b9, refitted offline from the raw files of that ss_hot run:
  -55.13 dBc (2.35 dB off), residual 0.00009. With two, three and four terms the same run gives
  -49.80, -64.44 and -55.13 dBc: near the null the single-tone fit does not settle the two-tone
  IMD3, and a fourth term that lands within 3 dB is a fit to the outcome, not a model. b9 also
  moves the trim target (+0.0361 dB in place of +0.0407 dB, code 12 in place of 14). Not kept.

The row stays pending at 11.68 dB (signoff/pending). What the envelope terms lack is a source
that does not depend on the chain they are compared with: the next step builds each stage's
terms from runs of that stage alone (model-from-blocks).

## Mux gate over 3.3 V while a word loaded
A testpin run made while the mux's rail was reworked (before e1972a7; its deck was not kept)
showed channel 4's transmission-gate nmos gate at 3.37 V for a few ns as a word loaded. testpin
now saves both gate nodes of every channel and prints the highest of them. At ff, 85 C and
1.08/3.6 V the highest reads 3.252 V (channel 1), with the deck's 20 ns largest step and with
1 ns alike, so the earlier peak is not seen on the present mux. Rows mux_gate and
mux_gate_low_vdd hold it at 3.3 V at every corner.

## Trim centred on the model's spread, which is wrong at ss_hot
The trim search aims the driver code at the gain change at tt that centres the model's corner
spread. At 4cc5f4f the model put ss_hot 0.081 dB more compressive than tt (model-spread at code
2), and the search chose code 14 for a target of +0.0407 dB. On the transistors at code 14 (CI
run of 9255417) the gain changes are +0.041 (tt), +0.013 (ss_hot), +0.020 (ss_cold), +0.040
(ff_cold) and +0.011 dB (ff_hot): all expansive, ss_hot only 0.028 dB under tt, so the spread is
not centred, and IMD3 is worst at ss_cold, -43.25 dBc, where code 2 on the circuit before the
drain feed read -45.76 dBc. The model's ss_hot error (signoff/pending, dablin:spec:model_imd3)
carries straight into the trim. The tester's rule built on a model from the blocks alone is the
remedy that comes next (signoff/pending, model-from-blocks and trim-rule).

## Calibrated sense over the seeds, again
The CI run of 9255417 read sense_cal_mismatch 5.98% at tt seed 2 (driver side; limit 5%): the
drain feed's five new devices moved the fixed-seed draws, and the 0.05% margin of eight replica
fingers did not survive it (5.54% at trim code 2 on the same circuit, signoff sim sensecal at
tt). The driver's replica is now sixteen fingers (1:5), with xmcas and the pmos diode twice as
wide so that the lift feed and the output keep their currents: 4.22% worst of the 10 seeds
(seed 3), sense_cal 0.91% and the replica drain 34.2 mV at tt (signoff sim sensecal and
refcheck at tt, on the commit after 10cb820). The whole of CI has not run on it.

## Operating point lost at ss_cold: the lift loop had no start-up
The CI run of 751b181 failed at ss_cold: the imd3 bench's operating point fell back to a
transient one and that failed (timestep too small), the model's block deck ran past its 30
minutes, and the cs_decimal fault's sparam run at ss_cold gave no value. At ss_cold (1.08/3.0 V,
-40 C) ngspice's dynamic and true gmin stepping and its source stepping all failed on the sparam
deck (singular matrix at the sense resistors' internal nodes), and only the transient fallback
found the point, in 54 s; with ngspice's default gmin the fallback failed too. Removing the
driver's sense, or the mux channel that reads vs1, let the operating point converge directly.
The driver's sense holds a loop that feeds itself (xmcas, the pmos diode, the lift feed, xmlift),
which also has a state of no current with lift low; with sixteen replica fingers it took the
solver there at ss_cold. An rhigh strip (w 0.5 um, l 100 um, about 3 uA) from vdd33 to lift
now starts it: sparam converges without stepping at all five corners (signoff sim sparam, five
corners, all with no gmin or source stepping), and the operating point at ss_cold is the one
that the transient fallback had found (vs1 0.825 V, lift 2.164 V).

## Calibrated sense near its limit once more
The start-up strip above is one more device with a mismatch draw, and it moved the draws after
it: sense_cal_mismatch read 4.82% at tt seed 2 (limit 5%; 4.22% worst before it; signoff sim
sensecal at tt with its 10 samples, sigma of the driver side 1.46%). Seed 2's run was repeated
outside signoff with the kit's per-instance mismatch switched off (mm_ok=0) on one group of
devices at a time: the driver's replica off gave 0.93%; the lift pair, the pmos mirror, or the
sense and calibration resistors off gave 4.19%, 5.12% and 4.23%. Switching a group off also
moves the draws of the devices after it, so these are not exact shares, but the replica's
sixteen fingers carry most of the error. Its sigma falls as one over the root of its area, and
its area is its current: 32 fingers would add about 2.8 mW from vdd33 and leave quiescent power
within 0.5 mW of its 90 mW at tt. The row is met at 4.82% and the design is left as it is; the
margin comes back with a replica that draws current only while the tester reads it, which
belongs with the tester's trim work.

## Operating point at ss_cold with a mismatch draw
With the start-up in place, the imd3 bench's AC deck still lost its operating point at ss_cold
in each of its mismatch samples (signoff sim imd3 at ss_cold, samples that CI does not run): the
gmin and source stepping failed, the transient fallback with them, and the controller's bridge
output read NaN. Removing the mux, the controller or either sense let it converge, and so did
1e12 ohm from each trim finger's switch node to ground alone: at code 14/8 four of the eight
trim fingers sit between an off switch and their mirror's gate, held only by subthreshold
leakage, which at -40 C on ss leaves the node all but floating. A shunt of 1e12 ohm on every node
(ngspice's rshunt, in the [spice] options) converged it, and S21 and S11 at tt were unchanged to
the printed digits (23.883 dB, -12.787 dB, signoff sim sparam at tt). It was taken out again:
the benches that run the controller's co-simulation ran about 1.7 times as long with it
(startup at tt alone: 615 s with it, 351 s without, signoff sim), and the CI run of 30c56d0,
which carried it, took 6344 s for the spec check alone and about two hours in all, against
CI's limit of two hours. Without it the locked corners still converge (sparam at all five,
imd3 and model at ss_cold, and the cs_decimal fault's sparam at ss_cold, signoff sim), but the
operating point at ss_cold with a mismatch draw stays open on the pending list
(op-ss-cold-mismatch).

## A coarser time step for the two-tone run
To cut CI's time, the imd3 deck's largest step was raised from 5 ps to 10 ps (signoff sim imd3
at tt, extracted core, no mismatch samples, beside the unchanged deck). IMD3 moved from
-45.53 to -44.31 dBc, and the run took longer, 11.8 against 10.9 minutes: with the cap raised,
the solver's own error control chose the steps and rejected more of them. The 5 ps step stays.
What was cut instead: KLU, ngspice's other sparse solver, in every transient deck (p1db's OP1dB
15.3537 against 15.3536 dBm at tt, about a fifth less time; the other benches' figures at tt
the same to their printed digits), the select bench's tone windows from 22 to 13.5 ns (the gain
settles within 0.001 dB of its 10 ns reading 7 ns after the tone is on, at ss_cold, and both
windows of a run settle alike). The benches were also listed longest first in the
configuration, but signoff starts its runs in the order of the rows (the CI run of 16b2aca began
with sparam, p1db and imd3), so the order was no lever, and the configuration is back in its earlier order.

## Every mux channel on while vdd12 is absent
With vdd33 up and vdd12 still at 0 V, sel and selb of every channel sit at 0 V, both shifter nmos
are off, and the cross-coupled pmos settle where their leakage and the ramp's coupling leave them.
The startup bench, reading its two vdd33-first cases before vdd12 ramps, saw vcas 160 mV low
(2.668 against 2.829 V) and tp peak at 308 mV at tt: channel 4 and the vss channels were on
together. Each channel's on node now has a long hv pull-down biased from vg2, which stands
whenever vdd33 does, so the latch sets its off state (vcas within 0.18 mV, tt, and 0.16 mV at
ss_cold, signoff sim startup). The first pull-down, w 0.3 um and l 10 um, drew about 1 uA from
the selected channel's rail, which then hung on vcas through 5 kohm, and moved vcas on tp by
4.7 mV (testpin error 6.9 mV at tt, output code 0). At l 100 um it draws about 60 nA (2.49 mV).

## Mux gate rail over the hv rating at output code 15
The mux's gate rail was vcas through 5 kohm. vcas's drop under vdd33 follows the output-stage
current, so at output code 15 and ff_hot the rail rested near 3.19 V, and each time a channel
turned on the rail and the selected gate rose to 3.279 and 3.304 V (signoff sim testpin at
ff_hot, trim_o_code 15; the mux_gate row is at most 3.3 V). The rise came from tp: the selected
channel charges the tester's 10 pF, and the idle channels' wide pmos couple that step into their
n-wells, which are the rail. The rail now has its own tap of the cascode bias, the same nmos with
35/30 of its rppd, so it rests about 0.08 V under vcas and carries none of vcas's RF, and 10 pF
instead of 150 fF: 3.190 V rail and 3.206 V gate at the same corner and code, test-pin error
2.35 mV.

## Driver gate-drain over the thin-oxide rating
The driver's drain upswing and its gate's downswing come in the same half cycle, on top of
0.56-0.65 V of DC between drain and gate. At P1dB + 3 dB of input that gave 1.70 V at ff_hot and
1.74 V at ff_cold_wcs against the kit's 1.65 V, and p1db read Vgd for M2 and M3 only. The output
stage compresses first, so the gate's swing there is set by the gain after the gate: less
step-up in the input match only moves P1dB to a higher input, and the interstage step-up could
save about 0.03 V. The drain feed Rdd1 drops about 24 mA times its resistance 3 dB past
compression but only 4.2 mA times it at rest. At 20.4 ohm the peak fell to 1.44 V with OP1dB
13.52 dBm and PAE 23.1% at ss_hot (schematic), at 16.5 ohm it was 1.567 V at ff_cold_wcs; 18.5 ohm
is kept: 1.503 V at ff_hot and 1.480 V at ff_cold_wcs, OP1dB 13.18 dBm and PAE 21.6% at ss_hot
(p1db, extracted core, commit 26febc9). PAE at the crossing ss_hot_bcs fell from 19.74 to 19.24%.
IMD3 at tt moved from -45.53 to -47.85 dBc and the trim search's gain change from +0.0408 to
+0.0304 dB; the trim was not searched again (the trim-rule work re-derives both codes).

## RF on the test mux through the cascode gate
Cf and M3's gate capacitance move vcasin by about 0.9 V peak to peak at P1dB + 3 dB, not the 4%
of the drain swing that the comment beside Cf claimed. Channel 4 and the mux rail took vcasin
directly, so channel 4's idle pass nmos saw 3.445 V (schematic, ff_hot). Channel 4 and the
output sense now read vcas through 2 kohm and 2 pF (20 mV of ripple left), the rail has its own
tap, and p1db prints the mux devices' largest terminal voltage: 3.120 V at ff_hot, channel 4's
pass nmos at DC.

## Two-tone windows and settling
Tones at 2.40/2.42 GHz allow 50 ns coherent windows. With the old 10 ns of settling after the
level step, the first window's IMD3 at tt read 0.6 dB off and the 50 and 100 ns windows at
ss_hot differed by 1.1 dB: the output stage's gate bias drifts after the start and after each
step. 25 ns after the start and 20 ns after the step bring the windows within 0.02 dB at tt and
0.05 dB at ss_hot (make twotone-record on e8072a4). The model's single-tone run with 18 ns steps
(8 ns to settle) moved its IMD3 at tt by 0.25 dB, so it keeps 22 ns steps; it runs beside the
transistor two-tone run and does not set the bench's time. make model-records could not have
run its transistor points before: it asked for 20 ns of settling in 100 ns windows on 111 ns
plateaus, and the settle check refused every run; it now takes the imd3 bench's timing.

## Thin-oxide trim pass too slow at ss_cold
The first gate-switched trim cell joined each driver finger's gate to vg1 through a thin-oxide
nmos gated from vdd12, which has only 0.48 V over vg1 at ss_cold. A neighbouring finger gate
switching through about 9 fF of track coupling left an on finger's gate up to 0.18 V above vg1
for microseconds, and biastrim read a driver step of -0.63 LSB at ss_cold. The passes are thick
oxide with their gates on a rail under vdd33 from the trim buffer, and settle in about 10 ns.
Without the old source switch's drop each finger also carried more current (-0.25 and -0.27 LSB
at code 14/15, tt), so the driver fingers went from 0.92 to 0.90 um and the output fingers from
0.6 to 0.615 um long: every code within -0.13 to +0.06 LSB of its earlier current.

## Calibrated sense over the seeds with the new trim cells
The trim change alone moved the fixed-seed draws and sense_cal_mismatch read 5.05% at tt (limit
5%, commit 68e68d5, signoff sim sensecal with 10 samples), with the nominal figures unchanged.
With the mux's and the trim buffer's own devices on the same commit line it reads 4.29% (signoff
sim at tt on the merged circuit). The replica's mismatch still sets the margin, as before; the
larger or gated replica belongs with the tester's trim work.

## Driver trim too narrow for the corners' best codes
Transistor two-tone runs on the extracted core at output code 8 (signoff sim signoff/dablin.toml
imd3 with --at trim_d_code=0,5,10 at the five corners, and tools/crossings.toml at four crossings,
commit 468c8e1; code 14 from the CI run of 09d2b42) read, in dBc:

| Corner | Code 0 | Code 5 | Code 10 | Code 14 | Code 15 |
|---|---|---|---|---|---|
| tt | -52.91 | -50.92 | -49.28 | -48.09 | |
| ss_hot | -43.53 | -45.74 | -49.13 | -53.72 | |
| ss_cold | -47.01 | -46.39 | -45.08 | -44.18 | |
| ff_cold | -58.57 | -53.48 | -49.73 | -47.70 | |
| ff_hot | -60.45 | -58.98 | -59.39 | -59.64 | |
| ss_hot_bcs | | | -44.39 | | -45.74 |
| ff_cold_wcs | -56.19 | -51.98 | | | |
| ss_cold_high | -49.37 | | -46.56 | | |
| ff_hot_low | -52.81 | | -57.45 | | |

The single-tone gain change crosses zero near code -0.5 at tt, -1.4 at ff_cold and -1 at
ff_cold_wcs, near 16 at ss_hot, near 17 at ff_hot_low and near 30 at ss_hot_bcs, whose low rppd raises the driver's
current by 24% over ss_hot's. With the output code at 14, which brings ss_hot_bcs's output current
back near its tt value, the zero still lies near code 29 (-44.72 and -46.45 dBc at codes 10 and
15). So the best codes run from below code 0 to far beyond code 15, and no 16-code range of
today's step holds them. The range must span about -24% to +16% of code 8's current at the
corners' best, plus two codes at either end.

The same runs show why the fixed code 14 was a poor choice. The trim search centres the corners'
gain changes, but ss_cold's IMD3 gets worse as its gain change nears zero (-47.01 dBc at code 0
against -44.18 at code 14), so its IMD3 is not set by the third-order residual alone. The
worst corner at each code is ss_hot at codes 0 and 5 and ss_cold at 10 and 14; the two cross
near code 5.7 at about -46.2 dBc, 2 dB better than code 14. The fix is a wider, re-centred range
and a fixed code chosen from the corners' IMD3 rather than from their gain changes.

## Two codes in one sweep argument
`--at trim_d_code=5,trim_o_code=12` is not two overrides: signoff reads the comma as a sweep of
trim_d_code, so the second run's header held `.param trim_d_code=trim_o_code=12`, and ngspice ran
it at driver code 0 without an error. The trimread bench prints the codes that the simulator used
beside those that were asked for, which showed it at once. One parameter goes in each `--at`.

## Chain model from its blocks, 4.1 dB off at ss_hot
The first model built from each stage alone (a series R and L source and a shunt R and C load
matched at 2.4 GHz, three envelope terms) read 1.18 dB off at tt and 4.14 dB off at ss_hot
(development runs of the blocks against the CI run's transistor figures). Three causes: three
terms left the driver block's fit up to 0.014 dB off its own run at ss_hot, 15% of its gain
change at the lowest level; a source matched at 2.4 GHz alone reads +63j ohm at 4.8 GHz where
the interstage reads -30j, which moved the output stage's b3 by a third; and the driver's second
harmonic is about 0.76 of what its DC sweep's square law gives. The fixes, each judged on its
block's own run: four terms at seven levels (3.18 dB at ss_hot), then networks matched at the
harmonics and an even term for the driver from its block's second harmonic (2.02 dB). The fourth
term was refused before as a fit to the outcome, when it was fitted to the whole chain; here it
is fitted to a block's own run, and make model-check then ran once on the frozen model. Near the
ss_hot null IMD3 still swings by about 3 dB with such details.

## Output block's gate held at a frozen bias
In the output stage's deck a 1 Mohm feed behind a 1 uF block froze the gate's DC, and with the
current probe between the block and the gate KLU stopped at its first step ("timestep too
small"). The source now returns to a voltage copy of n2 without a DC block, and the probe sits
at the generator's end. The chain's own g2 shift with level (-1.5 mV at ss_hot, 2 dB over the
linear level) comes mostly from the driver side and is in neither block.

## Re-centred driver trim one step short
The first re-centred range (commit be323ea: 26 um diode base, 1.63 um trim fingers) ran from
5.86 mA at code 0 to 3.72 mA at code 15 at tt (biastrim). The code survey puts ss_hot_bcs's best
current, taken at tt's bias, near 3.5 mA, under code 15, so the widest crossing still fell off
the range. The current goes as the inverse of the diode's width, so the high codes' steps are the
smallest and a range sized by equal steps falls short at its low-current end. A 26.4 um base with
2.2 um fingers held the span in finer steps, but put code 8 at 3.98 mA and the driver mirror's
ratio at code 8 under the core's 10.9 window at ss_cold (10.57). The range now is a 22 um base
with 2.55 um fingers: 6.89 mA at code 0, 4.15 mA at code 8 and 3.18 mA at code 15 at tt, which
puts every survey corner's best code between 3.7 and 12.7.

## KLU's lost operating points in the model's block runs
The trim rule's fit runs the model's block decks at every driver code (make trim-rule). At
ff_cold the output deck's AC run at driver codes 2 and 12 ended with "timestep too small" after
gmin and source stepping failed (singular matrix at the senses' rppd nodes). At ss_cold and
ff_cold the output deck's DC sweep at codes 1, 2, 5, 8 and 10 (ss_cold) and 1, 2 and 8 (ff_cold)
passed its check that both halves start at the same bias, but its first step down from the bias
fell by 9% (ss_cold) and 5% (ff_cold) of the stage's current, which left the fitted stage with a
negative transconductance. The same decks converged, and the sweep ran smooth, with ngspice's
default solver. A block run now goes again without KLU when its run fails or its reading is
refused, and a sweep whose current falls as the gate rises is refused. The fit also reruns only
the driver's side at each driver code, since the code moves only the driver's bias.

## First rule fits chased a null and a lone corner
The tester's driver rule is a line in the readings, fitted on the model's IMD3 at every driver
code at the corners (make trim-rule). Fitted for the least worst excess over each corner's best
code, the first fit bent to ff_hot's null, -70.9 dBc a code wide, and left tt 4.83 dB from its
best. With IMD3 under -55 dBc counted as -55 dBc that went away, but the readings were then
chosen by the worst excess with each corner left out in turn, and ss_hot, the only corner whose
best code is high, set that figure for every choice (7.6 to 13 dB). The choice fell on vcas,
which put ss_cold at code 8 and -42.96 dBc by the model, under the trimrule row's -45 dBc. The
readings are now chosen by the worst excess of the fit on all corners, a second reading only
where it gains 1 dB, and the left-out figures are recorded beside it. The rule follows vg2
alone (worst excess 3.19 dB, at ff_cold_wcs), and the trimrule bench reads -47.84 dBc at
ss_cold.

## The model's agreement lost at ff_hot at the fixed code 6
With the re-centred driver trim and the fixed code 6, the model bench read 3.23 dB at ff_hot in
the CI rehearsal of 920ec1b, over model_imd3's 3 dB. The transistors' IMD3 there is flat with
drive (-58.64 and -59.51 dBc at the bench's two windows), while the model puts a null near
2 dBm per tone (-62.24 dBc there, -58.08 dBc read at the windows' drives). At -59 dBc the
products are about 0.1% of the tones, so a small error in the cancellation's residual moves the
figure by decibels; at code 14 the same corner read 0.42 dB. The row is on the pending list.

## The tester's rule detuned the input match at fast, cold parts with wcs passives
The rule set the driver code from vg2 alone, aimed at IMD3, with nothing that bounded it by the
input match. A lower driver code raises the driver's current and gm, and with them the real part
of its input. At ff_cold_wcs the rule set code 1 from the part read at its own temperature and
supplies, and code 2 from the part read at 27 C and 1.2/3.3 V, and S11 over the band read -7.10
and -7.74 dB against the -8 dB limit (rulesparam at ff_cold_wcs, extracted core, output code 2).
No bench had run S-parameters at the rule's codes: trimread is a DC run, trimrule a two-tone run,
and the crossings' sparam ran at the fixed codes. With the same deck, models and extracted
netlist at ff_cold_wcs, run at each code outside signoff, S11 reads -6.44, -7.10, -7.74,
-8.36, -8.97 and -9.57 dB at driver codes 0 to 5 (output code 2; 0.1 dB better at output
code 8). The rule now sets no driver code under 3, and its fit scores only codes
3 to 15 (make trim-rule at 9402f2a; the pair vg1 and vg2 now fits best, worst excess 0.42 dB).
The rulesparam bench reads each part both ways and row rule_s11 in tools/crossings.toml holds
S11 at the rule's codes: -8.36 dB at worst, ff_cold_wcs, over the five corners and seven
crossings (signoff sim at e8a6381).
