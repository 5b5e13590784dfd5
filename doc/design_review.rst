Design review
=============

The plan was reviewed before any circuit was drawn, by reading the specification, the locked
limits and the plan and working concrete cases through them by hand. The table keeps each fault
that held, what we changed, and the bench or run that covers it. R11 came from a second reading
of the plan and was checked by simulation here.

Figures come from the CI run of commit ad61da9 (``signoff run signoff/dablin.toml``, schematic
with estimated wire loads, five corners, trim code 6/8) unless a row names another run.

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
     - Row output_current: 19.65 mA at ss_hot to 24.64 mA at ff_hot (tt 22.21 mA, so -11.5% and
       +10.9%). Row startup: 100% at every corner. Row op1db still misses at ss_hot (9.77 dBm),
       for the headroom reason of the corner work, and is pending.
   * - R2
     - A Q = 10 coil as L plus a series R keeps that R at DC, so the choke drops 0.41 V and the
       knee eats the output swing.
     - high
     - Coil model with L, 0.3 ohm/nH of DC resistance and a parallel R that sets Q at 2.4 GHz.
     - Rows coil_q_low, coil_q_high and choke_rdc: Q 10.0 for every coil, choke 1.35 ohm (30 mV
       at 22 mA). iq prints M3's drain at 3.265 V (tt) and 2.969 V (ss_hot).
   * - R3
     - MB1 and the driver replica at 1:100 are so small that one sigma of Vth moves the driver
       current 15-25%, which halves the cancellation.
     - high
     - MB1 and the driver replica at 1:10 with M1's finger width, the output mirror and its
       replica at 1:50.
     - Row imd3_mismatch: -40.73 dBc worst of 10 seeds (limit -30). The sense current over the
       same seeds is not run yet (pending as sense-mismatch).
   * - R4
     - 5 mA in 60-120 um puts M1 at gm/ID 6-8.5, where gm3 < 0, the same sign as the output
       stage.
     - high
     - M1 in moderate inversion, 120 um at 1.74-1.88 mA, gm/ID 10.2-12.0.
     - ``make sizing`` (doc/gm_vgs.png, sizes read from ip/, stage currents from the iq bench
       at tt, -40/27/85 C): M1's gm3 is positive at all three temperatures and M2's negative.
       The sweep has not been run at the ss and ff process corners yet.
   * - R5
     - The first cost table left out mismatch samples, fault reruns and the core configuration.
     - high
     - One two-tone transient per imd3 run with two stepped windows; short benches for faults.
     - The CI run took 751 s of wall time on 8 cores (signoff 733 s), and the README records the
       time of each bench.
   * - R6
     - Trim switches in the reference legs never turn on (hv leg) or turn off at ss_cold (lv
       leg).
     - medium
     - Binary-weighted mirror fingers switched at their vss ends, gates straight from the pins.
     - Rows trim_d_steps and trim_o_steps over all 16 codes at five corners: every step lowers
       the current, steps 0.77-1.29 LSB (driver) and 0.67-1.46 LSB (output stage).
   * - R7
     - Header 1010 recurs at even shifts, and a lost edge keeps the old channel.
     - medium
     - One word per trst_n pulse, header 0111, a ninth edge idles (rtl/tac.sv).
     - testpin: code 6, a word with the enable low and a word with a bad header all leave tp
       idle (0.0001 mV). chain reads vcas and then idles on code 6. The controller's own bench
       with lost and extra edges is not built yet (pending as logic-bench).
   * - R8
     - One cubic sets both IMD3 and compression, so a compressive residual at -33 dBc alone holds
       OP1dB near 7.9 dBm.
     - medium
     - The trim search at tt takes the lowest IMD3 among the codes with an expansive residual.
     - ``make trim`` chose driver code 6 (gain change +0.0021 dB, -42.33 dBc at tt), with every
       code tried in ip/trim.spice. The residual is still compressive at ss_hot (-0.196 dB),
       ss_cold (-0.036 dB) and ff_hot (-0.008 dB), and op1db misses at ss_hot, pending for the
       corner work.
   * - R9
     - The driver's Cgd gives its gate a negative conductance near -1.2 mS at 1.8 GHz, which a
       kohm feed can't cancel, so K < 1.
     - medium
     - Rfeed1 of about 0.5 kohm to the decoupled mirror node.
     - Row k: least 11.50 at ff_cold (2.6 GHz). The driver-only Re(Y) sweep at the gate has not
       been run.
   * - R10
     - vdd33 of 3.6 V puts 3.6 V across hv gates in the level shifters and gates of the mux.
     - medium
     - Mux gate rail one hv pmos diode below vdd33.
     - testpin prints the rail: 2.24 V (ss_cold) to 2.91 V (ff_hot). At P1dB + 3 dB, p1db
       prints M3's peak \|Vgd\| of 3.92 V at ff_cold and a driver drain of 2.64 V at ff_hot, both
       over the stress budget, so the stress rows are pending for the corner work.
   * - R11
     - With rppd 10% high the driver current drops, but the sense resistor rises by as much,
       so vs1 reads nominal and the tester leaves the trim alone.
     - high
     - Channel 7 is one unbiased rsense unit. The tester forces 30 uA with codes 7 and 5, takes
       the difference as the unit resistance and infers each stage's current through the fixed
       sense gains (2.5 and 25). The senses were rebuilt as pmos mirrors into rsense so that
       these gains hold over process.
     - Row sense_cal: 1.62% worst (ff_cold, driver). ``make crossings`` at tt with rppd at wcs:
       the driver falls from 1.824 to 1.655 mA while vs1 rises from 0.760 to 0.785 V, and the
       calibrated reading gives 1.674 mA (1.1% high).
