Design notes
============

Each failure met while the first cut was designed, with its cause and fix. Figures come from
schematic simulations at the corner named.

Detector and error amplifier
----------------------------

Start from cm = 0 held the outputs low (tt)
   Cause: the 8/1 um NMOS cascode of the first-stage load could not sink the 45 uA of a folding
   source with its gate bias, so with every squarer off the first-stage outputs rose and the second
   stage held both outputs at vss. Fix: 24/1 um cascode with a 8/1 um replica, so the load sinks
   more than the source current at full CMFB drive.

Start held low at ss 85 C
   Cause: 0.1 V of load degeneration left the load unable to sink the source current at the high
   resistor corner. Fix: 50 mV of degeneration (3.3 kohm).

Latch with cm near vdd (ss 85 C)
   Cause: once the squarers take the whole source current, na and nb collapse and the drain-to-well
   diodes of the source-tied PMOS cascodes hold o1a and o1b near na, so a pull-up on the first-stage
   outputs cannot act. Fix: a detector on the CMFB output (the load gate falls when the load is nearly
   starved) turns on two NMOS devices that pull outp and outn down; they leak only in sub-threshold
   in normal operation.

Negative latch not released (ss -40 C)
   Cause: the polarity clamp was limited to about 7 uA by a 100 kohm source resistor, less than the
   first-stage current that drives the wrong way. Fix: 20 kohm.

Ringing at 2 to 3 MHz at 400 fF (ff -40 C, ss -40 C)
   Cause, first part: a 5 kohm Miller nulling resistor. Fix: 20 kohm. Cause, second part: with
   45 uA sources the folded current fell to 3.6 uA at the 2 MHz peaks at ss -40 C, and a 5 %
   wider Cc then cut it off (the linearity run gave 67 mV pp of ripple and a reversed fold current).
   Fix: 55 uA sources, so 25 uA folds; the least folded current at 400 fF is then above 12 uA at
   every corner.

Proportional CMFB path
   A 30 uA differential pair feeding the first-stage outputs directly, tried to beat the squarers'
   common-mode gain, made the tt 400 fF run ring. It was removed; the CMFB is an integrating
   amplifier on the load gates with a 100 kohm, 5 pF zero.

Common-mode loop could not be opened in a bench
   Cause: the CMFB sense resistors and the CMFB amplifier sat on one internal net of the error
   amplifier, so no bench could open the loop where the squarer path stays inside it. Fix: the
   error amplifier brings out the sense node (cms) and the CMFB input (cmi) as two ports, which the
   detector joins and the loop bench opens with Tian injection.

Mismatch of 6.5 % at 200 fF (tt, 30 seeds)
   Cause: a current error between na and nb enters E as dI/(2K), and at 200 fF about 14 nA of dI
   moves the output by 1 %. The 146.7/4 um folding sources had 80 mV of degeneration and sat at
   the edge of triode (vsd 0.19 V against a vdsat of 0.19 V), so their own threshold and the vsg of
   the PMOS cascodes both set their current. The 32/4 um NMOS loads, which the CMFB drives, had
   70 mV of degeneration. The contribution table in the design review gave 5.0 % for the sources,
   2.5 % for the cascodes, 3.5 % for the loads and 2.2 % for the squarers.
   Fix: folding sources of 1000/5 um with 0.24 V across 30/408.5 um strips, biased from their own
   reference (vbf), and 52 uA instead of 55 uA. PMOS cascodes of 200/0.15 um, whose low vsg lets
   the replica hold na and nb 0.5 V below vdd, so the sources keep 0.25 V of vsd. NMOS loads of
   64/8 um over 5.7 kohm. CMFB pair 40/2 um, mirror 40/1 um, tail 20 uA and a 25 kohm, 20 pF zero,
   which give the common-mode loop its former shape with four times the load gate capacitance.
   The 30 seeds then gave 2.68 % at reltol 1e-4, of which the squarers, which are left as drawn,
   take 2.2 %. The whole run at reltol 1e-5, with Rb of 200 kohm, gives 3.30 % over the same seeds.

Folding source degeneration held by vbf at ss -40 C
   A source of 1000/5 um with 0.24 V of degeneration at tt leaves its gate, vbf, about 0.1 V above
   vss at ss -40 C, near the edge of saturation of the 16/2 um reference sink. More degeneration
   or a longer device would take vbf lower. Two 1000/4 um devices a side doubled the drain
   capacitance at na and nb and made both detector loops unstable at ff.

Load degeneration held by the latch at ss 85 C
   With 6.0 kohm under each load and 24/1 um NMOS cascodes, a load at full CMFB drive sank little
   more than one source current at ss 85 C, and the operating point that the benches start from
   settled in the latched state there (the linearity run gave 22 mV at 50 fF). Fix: 5.7 kohm and
   48/1 um cascodes, which hold xa higher at full drive, so a load sinks about 1.2 source currents
   there.

CMFB mirror kept at a length of 1 um
   The pole of the mirror diode (dc2) lies inside the common-mode loop. A 40/2 um mirror cost 6 to
   9 degrees of common-mode margin at ss -40 C and ff 85 C, so the mirror stays short and takes
   0.5 % of the mismatch budget.

Kit mismatch coefficients
   The nfet_01v8 and pfet_01v8 model cards vary only the threshold, by 3.356 and 5.856 mV um over
   sqrt(W L), with no voff term. res_high_po varies the body resistance by 2.06 % um over sqrt(W L)
   (the card gives 3.55 % as its earlier value) and the contact head by 6.3 % over sqrt(W). The
   contribution table uses these figures.

Coupling capacitor below five gate capacitances at ff
   Cause: 12 pF gives 10.70 pF at the low cap corner against 5 Cox W L = 11.05 pF with the ff oxide
   (4.0 nm). Fix: 12.6 pF (79.2 um square), 11.18 pF at the low cap corner.

Output moved with the carrier frequency at ff 85 C
   The channel at 200 fF gave 209.0, 206.7 and 206.2 mV at 0.9, 1.0 and 1.1 MHz, while the charge
   amplifier output and the gate amplitude stayed within 0.07 %. Cause: the simulator tolerance,
   not the circuit. The gates gp and gn have no DC path other than Rb. At reltol = 1e-4 and a
   20 ns step, ngspice leaves a charge error at every time point of about 1e-4 of the 6 uA carrier
   current through Cc. Its mean (about 0.5 nA) can only leave through Rb, so both gates sit
   above cm by 290, 177 and 146 uV, against 3 to 7 uV at reltol = 1e-6. A gate offset d adds
   2 Vov d to E, so the output rises by Vov d / x^2. With Vov = 0.41 V and x = 62 mV this predicts
   3.1, 1.9 and 1.6 %, and the runs show 3.05, 1.84 and 1.56 % above the reltol = 1e-6 result. The
   error depends on where the time points fall in the carrier cycle, which is why it changes with
   frequency. Halving Rb about halves both the offset and the excess. The circuit itself shows no
   frequency effect. The 2 MHz ripple is the same at all three frequencies (3.3 mV peak at outp,
   1.3 mV at fp), and the polarity clamp and the common-mode rescue stay off (their gates at 0.01 and
   20 mV). The same error lifts the 1 MHz output by 0.5 % at tt and 1.0 % at ss 85 C. Fix: none
   in the circuit. A tolerance of reltol = 1e-5 leaves at most 19 uV at the gates, agrees with
   reltol = 1e-6 within 0.1 % and costs up to 20 % more CPU time in the channel deck.

   Output at 200 fF in mV, runs of the channel deck with the carrier frequency as a parameter and
   only the tolerance changed:

   =========  ========================  ========================
   Corner     reltol 1e-4, 0.9/1.0/1.1  reltol 1e-5, 0.9/1.0/1.1
   =========  ========================  ========================
   tt         205.26, 205.29, 205.21    204.28, 204.35, 204.43
   ss -40 C   203.84, 203.93, 203.94    203.61, 203.67, 203.69
   ss 85 C    207.84, 207.28, 207.22    205.19, 205.27, 205.33
   ff -40 C   202.69, 202.85, 202.98    202.41, 202.56, 202.69
   ff 85 C    209.01, 206.72, 206.28    203.01, 203.17, 203.30
   =========  ========================  ========================

Overload at ss -40 C locked into a clipping state
   A 600 fF input (1.5 times full scale) reached from 100 fF settled at 484 mV instead of about
   615 mV, with the outputs swinging rail to rail at 2 MHz and cm 60 mV below vref. The same
   600 fF level started from its own operating point settled at 615 mV, so the loop has a second,
   clipped state there. Cause: with 55 uA sources the fold left only about 3 uA at the 2 MHz
   peaks of the input pair's current at 600 fF, and on the way up it was cut off. The first stage
   then sees a clipped input-pair current, settles low and stays there. When the carrier fell to
   100 fF, cm returned within 2 us while the squarer gates followed it only through Rb (about
   6 us), and that gate lag drove the output to -17 mV, onto the polarity clamp, 13 % low 50 us
   after the fall. A quarter of Rb shortened the lag but the output still reached -15.6 mV.
   More fold current removes it: with 65 uA sources on the same amplifier the overload settled at
   619 mV and recovered in 22.8 us without touching zero (fall bench, ss -40 C). The resized
   amplifier of the mismatch entry above settles the same overload at 624 mV and recovers in
   16.8 us at ss -40 C with its 52 uA sources, so the 65 uA sources were not adopted.

Overload at ff -40 C reached the polarity clamp after the resizing
   With the resized error amplifier the 600 to 100 fF fall settled at every corner, but at
   ff -40 C the output dipped to -10.8 mV on the way down and the clamp engaged. During the
   overload the mean of the squarer gates sat 5 to 7 mV below cm, because the large gate swing
   across Rb and the gate capacitance is not rectified to zero, and after the fall that offset
   decayed only with Rb (Cc + Cgg), about 6 us. An offset of 5 mV is an imbalance of about
   3 times the 100 fF signal term. Fix: Rb of 200 kohm (2.8 us, still inside the 6 us of the high-pass
   budget). The least output after the fall is then 75.9 mV and it settles in 24.8 us at ff -40 C
   (fall bench). The conventional detector's bias resistors follow, so that it keeps the
   detector's input network.

Overload held at 600 fF relaxed at ff -40 C
   A 600 fF input held for 60 us did not settle at ff -40 C. The output, averaged over each carrier
   period, ran between 363 and 593 mV with a period near 17 us, and the fall to 100 fF then dipped
   to 41.7 mV. The other corners held it flat. Cause: the common-mode rescue fired at the carrier
   peaks, and neither the fold nor the CMFB nor the polarity clamp was at fault on its own. The
   squarers' mean current rises with the signal, so at 600 fF the mean fold falls to about 10 uA
   and the CMFB holds vcmfb near 0.70 V, about 80 mV above the level at which xmz lets the 2 uA of
   xmiz lift z. At each 2 MHz peak the input fold is nearly cut off (under 0.3 uA left), o1a falls
   and outp jumps, so the outputs' common mode carries a 2 MHz ripple that the CMFB passes to vcmfb
   through its zero. Those dips lifted z within the peak, and xmqa and xmqb pulled both outputs
   down with pulses of 40 to 55 uA. The pulses grew as the output approached its final value, until
   one drove o1a to -0.18 V through the Miller capacitor. The outputs then swung rail to rail for
   about 4 us, cm fell by 60 mV while the input squarer gates followed it only through Rb and sat
   up to 50 mV above it, the output fell to about 360 mV, the rescue let go, and the approach began
   again. The polarity clamp never acted (y stayed at 0 V).

   ss -40 C held 612.8 mV within 0.08 %, although its input fold is cut off at every peak (na falls
   to 0.39 V) and the rescue fires at every peak as well (up to 61 uA, 1.3 uA on average). The
   difference between the two cold corners is the supply. At 1.62 V outp cannot rise above about
   1.56 V, so the common-mode ripple and the rescue's pulses stop growing and o1a stays above
   0.33 V. With the supplies swapped, ff -40 C at 1.62 V held and ss -40 C at 1.98 V relaxed.

   The fold is short only at the peaks. With the rescue's pull-down devices disconnected, ff -40 C
   held 603.4 mV with 0.16 uA of input fold left at the peaks. Folding sources of 65 uA also held it
   (605.2 mV), at a cost in mismatch that the fix does not have. First fix: a 1.8 pF MIM capacitor (xcz)
   on z. The pull-up of z then needs about 0.6 us to reach the threshold of xmqa, so a dip that
   lasts part of a carrier half-period leaves z below 0.2 V, while a load that stays starved still
   fires the rescue. The row ``overload_hold`` holds the 600 fF output to 2 % over the last 20 us of the hold.

   Inner nodes over 40 to 60 us of the 600 fF hold, from the fall deck as ``signoff sim`` writes it
   (detector core extracted, the rest schematic), rerun in plain ngspice with the nodes and device
   currents saved. The input fold is the current of xmca, and the rescue current that of xmqa.

   =========================  ======  =========  ==========  ============  ======  ========
   Case                       Output  Deviation  Least fold  vcmfb least,  z peak  Rescue
                              (mV)    (%)        (uA)        mean (V)      (V)     peak (uA)
   =========================  ======  =========  ==========  ============  ======  ========
   ff -40 C                   518.1   30.0       0.08        0.547, 0.733  1.93    145
   ss -40 C                   612.8   0.08       0.00        0.646, 0.694  1.09    61
   ff -40 C at 1.62 V         599.8   0.00       0.00        0.616, 0.678  0.99    49
   ss -40 C at 1.98 V         575.0   9.2        0.02        0.601, 0.773  1.87    168
   ff -40 C, no rescue        603.4   0.00       0.16        0.561, 0.690  1.96    0
   ff -40 C, 65 uA sources    605.2   0.00       11.2        0.746, 0.822  0.02    0
   ff -40 C, with xcz         603.3   0.00       0.16        0.562, 0.690  0.18    0
   ss -40 C, with xcz         612.4   0.00       0.00        0.623, 0.691  0.12    0
   ss -40 C at 1.98 V, xcz    625.2   0.00       0.01        0.602, 0.727  0.18    0
   =========================  ======  =========  ==========  ============  ======  ========

   Fall bench before and after the fix (``signoff sim signoff/dumlaw.toml fall --corner CORNER``,
   detector core extracted, the rest schematic). The 600 fF output is its mean from 55 to 60 us.
   Before the fix the bench did not print the hold figure, so it was taken from the same runs'
   tables with ``measure.hold``.

   ========  ===============  ================  ===============  ================  ===============
   Corner    600 fF output    hold600_dev_pct   least_mv         recover_us        800 fF hold
             (mV)             (%)                                                  (mV, %)
   ========  ===============  ================  ===============  ================  ===============
   tt        621.2 / 621.2    0.0004 / 0.0013   100.6 / 100.6    19.2 / 19.2       800.0, 0.006
   ss -40 C  612.8 / 612.4    0.077 / 0.0005    92.6 / 96.0      31.2 / 28.7       402.5, 5.1
   ss 85 C   631.1 / 631.1    0.0026 / 0.0025   100.8 / 100.8    34.1 / 34.1       665.5, 0.00001
   ff -40 C  459.5 / 603.3    30.0 / 0.0001     41.7 / 95.1      26.9 / 21.2       549.3, 6.7
   ff 85 C   612.1 / 612.1    0.0005 / 0.0004   101.6 / 101.6    27.8 / 27.8       743.9, 0.0001
   ========  ===============  ================  ===============  ================  ===============

   The 800 fF hold (twice full scale, printed as ``hold800_mv`` and ``hold800_dev_pct`` without a
   row) is steady at tt and at both hot corners but not at the cold ones. There the input squarers
   draw more than the folding source over much of each carrier period from the first microsecond,
   na collapses and the loads starve, so the rescue fires as designed. It then switches the common
   mode on and off every few microseconds, and the output wanders by 5 to 7 %. Folding sources of
   65 uA together with xcz did not steady it (33.6 % at ff -40 C in the plain ngspice run), so this
   case is open.

Start at ff -40 C held in a common-mode relaxation by the delayed rescue
   With xcz in place and the charge amplifier's integrating CMFB (Output noise, below), the
   start-up bench of ``signoff run signoff/dumlaw.toml`` (2026-12-20) settled at 551 mV instead of 201 mV after the 1 us supply ramp at ff -40 C,
   and the wake bench took 130 us there. Cause: the charge amplifier's outputs rose to 1.89 V for
   about 1 us at start-up, before its CMFB took hold, and Cc carried that step to the squarer gates.
   The error amplifier was thrown into overload, and from there it did not return. The delayed
   rescue and the CMFB took turns: z rose within about 1 us, the outputs were pulled down until cm
   sat near 0.49 V, vcmfb rose and z fell, and the outputs then ran up to 1.9 V with cm near 1.3 V.
   The period was about 5 us. xcz had put a pole into the rescue's own common-mode loop. Fix: no
   capacitor on z, and the rescue's pull-up xmiz reduced from 2 uA to 0.5 uA (w 0.5 um, l 4 um).
   That moves the vcmfb level at which xmz releases z below the 2 MHz dips of vcmfb at 600 fF, so the
   rescue ignores the dips without any delay. A load that stays starved still fires it. The figures
   below come from plain ngspice runs of the whole run's start-up deck (1 us ramp only) and of its
   fall deck (600 fF hold only) at ff -40 C, on the same netlist with the core extracted.

   ======================================  ==================  ===================
   Rescue at ff -40 C                      Power-up (us)       600 fF hold (%)
   ======================================  ==================  ===================
   xcz 1.8 pF, xmiz 2 uA                   never (551 mV)      0.0005 (fall bench)
   no xcz, xmiz 2 uA                       43.3                25.3
   xcz 0.6 pF, xmiz 2 uA                   43.4                0.0005
   xcz 1.8 pF, xmqa and xmqb 1/4 um        never (639 mV)      0.0001
   no xcz, xmz 32/4 um                     43.3                0.0020
   no xcz, xmiz 0.5 uA (adopted)           43.3                0.0003
   ======================================  ==================  ===================

   The whole run with the adopted rescue (``signoff run signoff/dumlaw.toml``, 2026-12-20) holds
   600 fF within 0.0027 % at every corner, and the least output after the fall to 100 fF is
   93.2 mV (ff -40 C). The 800 fF hold, which has no row, is steady at both hot corners and wanders
   by 16.6 % at tt, 23.0 % at ss -40 C and 3.2 % at ff -40 C, where the squarers outdraw the
   folding sources over much of each period and the rescue switches the common mode, as with the
   first fix. This case stays open.

Twice full scale read in range at the cold corners
   An 800 fF input (twice full scale) held for 60 us read 399.2 mV at ff -40 C (``signoff sim
   signoff/dumlaw.toml fall --corner ff_cold``, 2026-12-20, detector core extracted, the rest
   schematic), which is the 400 fF level and below the same corner's 602.9 mV at 600 fF. At ss -40 C
   the carrier-period average relaxed between about 440 and 660 mV, and at tt it wandered between
   600 and 780 mV. Cause: the squarers' mean signal current ran the fold out. The input pair's
   current at a gate swing u is 2K(Vov^2 + u^2), so its mean rises by K u^2 and its 2 MHz peak by
   twice that. At 800 fF and ff -40 C the mean rise is about 24 uA against a fold of about 22 uA,
   so the mean fold itself reached zero, and the feedback pair, which carries the same mean, starved
   nb as well. The loads then starved and the common-mode rescue fired on every carrier cycle (pulses
   of about 115 uA, 26 uA on average), o1a was driven below vss through the Miller capacitor, and the
   outputs swung rail to rail. At ss -40 C the mean fold kept about 8 uA, but na fell to 0.25 V on
   every peak, where the input squarers are in triode and their clipped current no longer carries
   the mean of the square. As the output approached about 655 mV the nb fold dipped far enough for
   the rescue to fire, which threw the output down to about 440 mV, and the approach began again.
   The polarity clamp never acted.

   Fix: a fold that grows with the signal, in the error amplifier. A quarter-size copy of the input
   squarers (two 4/16 um devices on gp and gn) draws from a PMOS diode against an equal pair whose
   gate follows cm, plus a threshold of a quarter of the pair's quiescent current (1.9 uA from ib),
   so the diode conducts only where the copy's mean current passes 1.25 times its quiescent value.
   Seven-fold copies of the diode's current feed na and nb alike. The first cut took the reference
   from a 10/16 um device on cm itself, which the entry below replaced. A 5 pF MIM capacitor sits
   on the diode's own gate and drain, so that the copies carry the diode's mean current. A first
   cut smoothed the copies' gate through 200 kohm instead, and because the diode conducts only on
   the carrier peaks, the smoothed gate voltage gave the copies about a tenth of the diode's mean
   current (0.5 uA of boost at ss -40 C). The boost is off at 200 fF at every corner, because the
   copy's peak current stays below the threshold there, so it takes no part in E or in the 200 fF
   mismatch. It tracks K over corners, because the copy is the squarers' own device. The other way,
   a limit on the signal ahead of the squarers, was neither built nor simulated. By hand, a MOS
   clamp across Cf conducts
   about 1 % of the signal current some 200 mV below the level at which it limits, so it would take
   the 400 fF linearity before it held 800 fF, and the fixed fold of about 50 uA needed to cover the
   800 fF peak would more than double the sources' and loads' share of the mismatch.

   Inner nodes over 40 to 60 us of the 800 fF hold, plain ngspice runs of the fall deck as
   ``signoff sim`` writes it with only the 800 fF hold kept and the nodes and device currents saved
   (detector core extracted, the rest schematic). The fold is the current of xmca or xmcb, the
   rescue that of xmqa.

   =====================  ==========  =========  =======  =========  ==========  ============
   Case                   Mean, least Deviation  na least Least fold Mean fold   Rescue peak,
                          (mV)        (%)        (V)      a/b (uA)   a/b (uA)    mean (uA)
   =====================  ==========  =========  =======  =========  ==========  ============
   ff -40 C, before       419, 395    21.3       0.33     0 / 0      10.6 / 14.2 116 / 25.7
   ss -40 C, before       573, 447    22.1       0.25     0 / 0      7.8 / 8.8   134 / 12.0
   ff -40 C, with boost   775, 775    0.0001     1.42     2.6 / 9.4  19.3 / 19.1 0 / 0
   ss -40 C, with boost   676, 676    0.0001     0.46     0 / 6.3    16.3 / 25.3 0 / 0
   =====================  ==========  =========  =======  =========  ==========  ============

   The fall bench with the first cut of the boost and Rb still at 200 kohm (``signoff sim signoff/dumlaw.toml fall
   --corner CORNER``, 2026-12-20, detector core extracted, the rest schematic) gives the figures
   below, and every other row of the bench still holds. The 600 fF output is the bench's mean from
   55 to 60 us (``over_mv``). The copy's gate capacitance lowers the coupling ratio by about 2.7 %,
   so every level reads that much lower (out200 197.8 mV at tt against 202.9 mV). With Rb of
   100 kohm added, ss 85 C and ss -40 C gave 665.5 and 675.5 mV at 800 fF and recovered in 37.1
   and 14.7 us. The adopted circuit's figures are those of the whole run in the README.

   ========  ==============  ===============  ===============  ===========  ==========
   Corner    800 fF least    hold800_dev_pct  600 fF output    least_mv     recover_us
             (mV)            (%)              (mV)
   ========  ==============  ===============  ===============  ===========  ==========
   tt        793.9           0.0007           605.0            98.0         20.5
   ss -40 C  675.5           0.0001           610.2            96.2         15.7
   ss 85 C   665.5           0.00004          616.4            98.4         35.3
   ff -40 C  774.7           0.0005           588.3            96.9         12.3
   ff 85 C   772.4           0.0004           594.3            98.6         28.9
   ========  ==============  ===============  ===============  ===========  ==========

Deep overload oscillated through the boost's reference on cm (ff -40 C)
   With the first cut of the fold boost, whose threshold device sat on cm, 1400 fF at ff -40 C
   averaged -185 mV, with 1 us averages swinging from -500 to +450 mV with a period near 20 us,
   while the amplifier without the boost read 473 mV (plain ngspice runs of the channel deck at the
   review of the boost). At ff -40 C and 1.62 V, 1000 fF was a 15 us limit cycle between 389 and
   673 mV. Cause: cm is the divider's centre and follows the output common mode at once, while the
   copy's gates follow it only through Rb (Cc + Cgg). A rise of the output common mode raised the
   reference's current, cut the boost, starved the fold and raised the outputs further, a positive
   common-mode loop of about 0.4 mS a side once the boost was on. Fix: the reference is a pair equal
   to the copy, with its gate on cm through 1 Mohm and 0.75 pF, which with the pair's own gates gives
   the 1.4 us of Rb with Cc, so both sides see cm alike and the common-mode terms cancel. The
   threshold is then a fixed 1.9 uA from ib. Plain ngspice runs of the fall deck as ``signoff sim``
   writes it, held for 100 us and averaged per carrier period over 80 to 100 us, with the new
   reference: 1400 fF at ff -40 C 833.3 mV, 800 and 1000 fF at ff -40 C and 1.62 V 695.7 and
   695.2 mV, all steady within 0.001 %. A reference on vref instead would have cut the loop too, but
   in overload cm leaves vref and the threshold then moves with it (387 mV at 800 fF, ff -40 C,
   1.62 V, in the reviewer's run).

Noise estimate off its own transient after the fold boost (every corner)
   The first whole run with the fold boost failed ``noise_point`` at every corner, 2.3 to 2.9 %
   against its 1 % (``signoff run signoff/dumlaw.toml``, 2026-12-20, CI on a fresh clone). Cause:
   the noise deck measures the coupling ratio on a copy of the detector input, which still held
   only the 16/16 squarer on each gate, while gp and gn now also carry the boost's 4/16 copy. The
   linearized point then drove the squarers with a gate swing 2.7 % too large. Fix: the copy in the
   noise deck carries the boost's 4/16 gates too, and so do the other two copies of the detector
   input, the charge amplifier's loop bench and the model's charge amplifier block. ``signoff sim
   signoff/dumlaw.toml noise`` then gave 0.070 % at ff -40 C and 0.043 % at tt.

Error-amplifier CMFB margin set by the solver's zero-carrier state (tt)
   The row ``pm_detector_cmfb`` took the common-mode loop at the operating point without carrier,
   and that point is not unique, so the figure depended on where the DC solver stopped (two states
   at tt in the power-down entry below). The polarity clamp is a state at every corner:
   Vo = V(outp) - V(outn) = -17.4 to -18.0 mV, y = 0.23 to 0.47 V, held to the end of runs of 2 to
   6 ms without carrier. Near Vo = 0 the detector has almost no differential gain, because the
   feedback squarers' difference goes with Vo squared, so only the small offset term moves the
   output there, by a few millivolts per millisecond, and the solver can stop on that slope. It
   stopped at +1.5 mV at ss 85 C and +1.8 mV at ff 85 C (y = 0.09 V), and at tt on the earlier
   netlist. Runs without carrier from such points reach the clamp: in 1.75 ms at tt after a kick
   to +9 mV, within 2 ms from +2 mV at both cold corners, and in 3.9 ms at ss 85 C. At ff 85 C the
   output wandered between +0.05 and +0.6 mV for 6 ms. Cause: a stability figure taken in
   whichever state the solver found.

   Fix: the bench takes the loop in the state that its row is for, the detector at 400 fF in
   normal operation. After the differential-loop run, which is left as it was, the deck takes
   each squarer gate's mean square against cm over 100 to 120 us. Two DC currents through Rb
   (igap, igan, zero during the transient and open in AC) then hold the gates at cm plus and
   minus that rms swing, and the Tian pair runs at that point. For square-law squarers this gives
   the run's mean currents and so its Vo, and the carrier cannot move the pair's common-mode gain,
   2K(Vov + x) + 2K(Vov - x). The deck prints the point (``cm_state_tran_gate_mv``,
   ``cm_state_tran_vo_mv``, ``cm_state_gate_mv``, ``cm_state_vo_mv``, ``cm_state_err_pct``). If
   Vo is not above 0 and within 1 % of the run's mean, it writes no loop gain and prints an error
   line, which voids the run. Vo agreed within 0.26 % at the five corners and at the six crossed
   ones (``signoff sim corners/crossed.toml det_loop``). Starting the transient from the other
   zero-carrier point (+2 mV at tt, the clamp at ss 85 C) left pm_cm_deg as it was within
   0.002 deg. Because current sources add nothing to the matrix, pm_deg, sq_margin_mv, vbpc_mv
   and cc_cgg stay the same to the last printed digit. Two 0 V sources in series with Rb also gave
   the same common-mode margins within 0.002 deg, but they moved pm_deg by 0.18 deg at ff -40 C
   through the transient's time steps alone.

   The states compared, on the netlist before the CMFB repair of the next entry, with the
   injections combined with the right sign. The 400 fF column is the bench's own figure
   (``signoff sim signoff/dumlaw.toml det_loop --corner CORNER``, 2026-12-21, detector core
   extracted, other blocks schematic). The other two are plain ngspice runs of the deck that those
   runs wrote, without the transient: the Tian pair at the solver's zero-carrier point, and at the
   clamp reached by drawing 50 nA from nb (E of about -0.8 sigma), with Vo at each point.

   ========  ======  ==================  ==================
   Corner    400 fF  Zero carrier, Vo    Clamp, Vo
   ========  ======  ==================  ==================
   tt        49.51   48.92, -17.5 mV     49.27, -19.5 mV
   ss -40 C  44.46   43.19, -18.0 mV     43.47, -19.3 mV
   ss 85 C   51.16   51.50, +1.4 mV      51.28, -20.9 mV
   ff -40 C  46.13   45.55, -17.6 mV     46.05, -18.9 mV
   ff 85 C   48.15   48.09, +1.8 mV      48.51, -20.8 mV
   ========  ======  ==================  ==================

   The states lie within 1.3 deg of each other at every corner, and no state is the lowest at
   every corner.

Error-amplifier CMFB margin below 50 deg, hidden by the loop bench's sign (ss -40 C)
   The loop bench combines Tian's two runs across one series source between the sense node cms
   and the CMFB input cmi, with its + side on cmi and the test current injected into cmi. For that
   placement the current ratio is iy / (1 - iy), as the charge amplifier's loop bench has it, but
   the deck took -iy / (1 - iy). A two-pole loop with a resistive source and an RC load whose
   exact margin is 43.19 deg (``tests/cases/double_injection.sp``) reads 43.19 deg with the plus
   sign and 165.5 deg with the minus sign. The combination now lives in the loop-gain script, and
   that loop is its test. With the sign corrected the bench gave 49.51 deg at tt, 44.46 at
   ss -40 C, 51.16 at ss 85 C, 46.13 at ff -40 C and 48.15 at ff 85 C, and 43.31 deg at ss with
   1.98 V and -40 C, against 73.5 to 85.6 deg before (``signoff sim`` of det_loop at each corner,
   2026-12-21, detector core extracted). The earlier notes' figures of this loop, taken with the
   wrong sign, were removed from their tables and not rerun on their netlists.

   Cause, found with plain ngspice runs of the bench's deck at its 400 fF state without the
   transient, in two parts. The CMFB itself: its 25 kohm zero resistor and the gates of the two
   64/8 um loads make a pole near 1 MHz by hand, inside a crossover of 5 to 10 MHz, and further
   poles lie not far above it. With the squarers' common-mode path cut (the core driven from a
   copy of the outputs' difference about a fixed common mode), the CMFB alone kept 50.9 deg at tt
   and 41.7 deg at ss -40 C, so removing the positive loop could not have reached 50 deg by
   itself. Halving the resistor raised the CMFB alone to 66.0 and 52.9 deg.
   The positive loop through the feedback squarers: above about 100 kHz cm is held only by Rb, so
   fp and fn carried 0.54 of the outputs' common mode at 1 MHz (tt), and the positive loop, read
   as 1 - (CMFB alone) / T, returned about 1.0 at 1 MHz and 0.3 at 7 MHz. It adds lag where the
   crossover is low, most at ff 85 C.

   Attempts, least margin over the five corners and ss, 1.98 V, -40 C in the same plain runs
   (400 fF state):

   ====================================================  ============================
   Change                                                Least margin (corner)
   ====================================================  ============================
   none                                                  43.4 (ss 1.98 V -40 C)
   5 to 40 pF from cm to vss                             41.4 to 41.6 (ss 1.98 V -40 C)
   CMFB tail 12.5 uA, then 7.5 uA, instead of 20 uA      45.6, then 36.4 (ff 85 C)
   zero resistor 12.5 kohm (20 pF)                       54.6 (ss 1.98 V -40 C)
   zero resistor 8.75 kohm (20 pF)                       54.6 (ff 85 C)
   zero resistor 8.75 kohm (20 pF), 20 pF on cm          61.8 (ss 1.98 V -40 C)
   zero resistor 7.5 kohm, 30 pF, 10 pF on cm            67.2 (ss 1.98 V -40 C)
   ====================================================  ============================

   A capacitor on cm alone made the loop worse, because less positive feedback raised the
   crossover into the CMFB's own poles, and a slower CMFB gave the positive loop more lag. The
   last line met every corner in AC, but the 800 fF hold at ff -40 C then wandered by 22.6 %
   (least 542.7 mV, ``signoff sim signoff/dumlaw.toml fall --corner ff_cold``). In overload the
   starved loads lower the common-mode loop gain, so its crossover falls to where a zero near
   700 kHz leaves little phase. Plain runs of the 800 fF hold at ff -40 C (least period average,
   largest deviation over 40 to 60 us) against the zero's capacitor, with 7.5 kohm and 10 pF on
   cm: 30 pF 626 mV and 10.8 %, 40 pF 715 mV and 3.8 %, 48 pF 745 mV and 0.1 %, 60 pF 750 mV and
   0.006 %. With 10 kohm, 30 pF wandered by 3.1 % and 45 pF held within 0.001 %.

   Fix: the zero resistor is 7.5 kohm and its capacitor 60 pF MIM (zero near 350 kHz), and 10 pF
   MIM from cm to vss holds cm at the crossover, so that fp and fn see 0.35 rather than 0.54 of
   the outputs' common mode at 1 MHz. In the plain runs at the eleven corners below, the
   capacitor on cm raises the least margin from 60.3 deg (ff 1.62 V 85 C) to 67.2 deg. Area:
   25000 um2 more MIM. Plain runs of the reviewer's deep overload cases hold steady: 833.0 mV at
   1400 fF, ff -40 C, and 694.9 and 695.2 mV at 800 and 1000 fF, ff -40 C with 1.62 V.

   The margin after the fix. The 400 fF column is the bench's own figure (``signoff sim
   signoff/dumlaw.toml det_loop`` at the five corners and ``signoff sim corners/crossed.toml
   det_loop`` at the six crossed ones, 2026-12-21, detector core extracted); the crossover is the
   bench's. The other columns are plain ngspice runs as in the entry above. In those runs the gain
   margin, where the phase of T crosses 180 deg above the crossover near 20 to 27 MHz, is at
   least 7.7 dB (7.2 dB at 400 fF before the fix).

   ==================  ======  =========  ===============  ===============
   Corner              400 fF  Crossover  Zero carrier,    Clamp, Vo
                               (MHz)      Vo
   ==================  ======  =========  ===============  ===============
   tt                  82.22   5.13       81.47, -17.5 mV  82.20, -19.5 mV
   ss -40 C            69.96   7.47       67.64, -18.0 mV  68.15, -19.3 mV
   ss 85 C             84.61   4.65       84.22, +1.4 mV   84.19, -20.9 mV
   ff -40 C            78.02   5.23       77.47, -17.6 mV  78.43, -18.9 mV
   ff 85 C             76.05   2.55       76.79, +1.8 mV   77.50, -20.8 mV
   ss 1.98 V -40 C     67.16   9.03       64.85, -16.2 mV  65.25, -17.5 mV
   sf                  81.85   5.27       80.99, -18.7 mV  81.73, -20.7 mV
   fs                  82.59   4.99       82.40, +0.1 mV   82.70, -18.3 mV
   ss res, cap low     77.82   4.00       79.07, -18.0 mV  80.06, -19.3 mV
   ff res, cap high    80.07   5.79       79.80, +2.2 mV   79.76, -20.9 mV
   ff 1.62 V 85 C      72.92   2.32       74.59, +1.5 mV   75.39, -22.5 mV
   ==================  ======  =========  ===============  ===============

   A step of 1 uA of common-mode current into both outputs with no carrier, plain runs of the same
   deck: before the fix the output common mode rang for about 0.1 us and swung back by 14.7 % of its kick
   at tt, 31.2 % at ss -40 C and 36.2 % at ss 1.98 V -40 C, and after it swings back once by 5.4,
   9.5 and 14.8 %, and by 5.4 to 10.1 % at ss 85 C and the ff corners, without ringing.

   The CMFB's lower gain costs rejection in the channel's band. The ``ripple`` row at ff -40 C
   rose from 0.54 (whole run of 2026-12-20) to 1.23 mV pp (``signoff sim signoff/dumlaw.toml
   linearity --corner ff_cold``, 2026-12-21), against its 2 mV, because the 2 MHz common mode at
   the outputs at 400 fF rose from 12.2 to 22.6 mV peak (plain runs of that deck). The output
   noise at ff 85 C rose from 477 to 506 uV, against its 600 uV (the whole run and ``signoff sim
   signoff/dumlaw.toml noise --corner ff_hot``). In plain runs of the noise deck the rise is mostly
   the bias block's share, 110 to 166 uV: its vgsq noise, which outp follows less closely through
   the CMFB, no longer cancels between vout and vcm. Supply rejection at 100 kHz fell by 3 to 8 dB
   (``make psrr``), and falls from 400 fF to 200 and 300 fF now end in an undershoot of up to
   1.7 % of the step that decays over about 10 us, so they settle to 1 % in 14.5 us instead of
   9.1 us at tt (``make settle-levels``, both 2026-12-21; the Dumlaw datasheet has the tables).

Other blocks
------------

Charge amplifier fold current 9 uA instead of 20 uA
   Cause: a mirror made of one narrow and one wide PMOS, whose ratio the width dependence of the
   model moved by 10 %, and a drain-voltage difference between the diode and the sources. Fix: unit
   devices for every ratio and a cascode copy on the diode branch.

Charge amplifier tail out of room at vdd/2
   Cause: the input pair needs 0.72 to 0.75 V of vgs at ss -40 C. Fix: output common mode at
   0.55 vdd and a wide, short input pair in weak inversion.

Charge amplifier loop gain 26.5 at 1 MHz (tt)
   Cause: the PMOS sources sat at the edge of triode. Fix: 0.3 V across them, wider cascodes and
   130 uA per input device.

Charge amplifier output common mode followed vdd (tt)
   Cause: the CMFB reference was 0.55 vdd from a resistor divider, so a 100 mV supply droop in 1 us
   moved both outputs by 56 mV. Cc carried the step to the input squarer gates as common mode, which
   only that pair responds to, and the channel sat on its polarity clamp for the whole droop and
   overshot to 493 mV on the return. Fix: the reference is a replica of 1/26 of an input device over
   a 36 kohm strip, fed by a cascoded 5 uA copy of ib, so it sits one input vgs above a 0.18 V tail
   drop (0.76 V at ff 85 C, 0.84 V at tt, 0.92 V at ss -40 C). Two smaller paths were closed as well.
   The NMOS mirror that feeds the PMOS source diode is cascoded, its cascode gates lifted 0.25 V above
   the mirror gate by a 25 kohm strip in the ib input, and both halves of the CMFB PMOS mirror are
   cascoded. Without them the source current rose 1.1 % and the CMFB mirror current 1 % for 0.1 V of
   vdd. Every NMOS mirror device now sits near 0.2 V of vds, so the supply current is 355 to 357 uA at
   every corner (was 336 to 363 uA).

   The table gives the shift of the output common mode, averaged over one carrier period, for a
   100 mV step of vdd in 1 us (up from 1.62 V, down from 1.8 and 1.98 V). The charge amplifier runs
   with its sensor bridge at 200 fF and the squarer input load, ib from a 10 uA source or from the
   bias block on the same supply. Schematic, largest shift within 6 us of the start of the edge and
   the shift 5 us after its end, in mV.

   ========= ============= ============= ===================
   Corner    0.55 vdd      10 uA ib      ib from bias block
   ========= ============= ============= ===================
   tt        -56.9 / -56.2 0.11 / 0.05   -1.41 / -0.59
   ss -40 C  56.9 / 56.0   0.36 / 0.22   2.13 / 1.11
   ss 85 C   56.3 / 55.6   0.12 / 0.00   1.77 / 0.74
   ff -40 C  -57.0 / -56.4 0.17 / 0.10   -1.10 / -0.45
   ff 85 C   -56.4 / -55.9 0.32 / 0.20   -1.03 / -0.26
   ========= ============= ============= ===================

   What remains with the bias block comes from ib, which rises about 0.3 % for 0.1 V of vdd. The
   whole channel through the same step (tt) now stays between 199.8 and 210.8 mV, against a clamp at
   -13.7 mV and a 493 mV overshoot before. Note that start-up is slower, because the output common
   mode now rises less at power-up and leaves the squarer gates further below cm. The 1 us supply
   ramp settles in 94.8 us at ss 85 C (was 92.2 us) and 71.9 us at tt (was 65.6 us).

Filter offset 0.82 mV sigma
   Cause: the cascodes' vsg mismatch appears across the folding resistors. Fix: larger cascodes,
   input pair and folding resistors, degenerated mirror (0.33 mV over 30 seeds).

Filter corner and Q
   Cause: RC moves about 30 % between ss 85 C and ff -40 C, so 150 kHz with Q = 0.7 misses 40 dB at
   2 MHz at ff -40 C or 8 us settling at ss 85 C. Fix: 106 kHz and Q near 0.6 at tt.

Bias mirror error of 12 %
   Cause: a 1.07/16 um NFET mirroring a tenth of the replica suffers the narrow-width effect. Fix: a
   series stack of identical replica units.

Output noise 2.7 mV rms at 200 fF (tt), 95 % of it the charge amplifier's common mode
   Cause: Cc carries the charge amplifier's output common mode to the input squarer gates above the
   Rb(Cc + Cgg) corner, and only that pair answers it, so the channel passes it to the output with a
   gain that peaks near 40 kHz (8.3 at 30 kHz at tt, 10.2 at ss 85 C). The diode-loaded CMFB held
   the common mode only through its transconductance of about 0.3 mS a side, and the reference took
   its 0.18 V tail drop from a copy of the current in the PMOS source diode. The 4/1 um NMOS feeding
   that diode (xmb1) gave 78 % of the noise power. In copies of the noise deck whose folding
   sources, or whose reference mirror, had their gate fed from a noiseless copy of vbp, its 2.35 mV
   split into 1.57 mV through the folding sources and the finite CMFB gain and 0.75 mV through the
   reference current, adding in phase. With every bias net held quiet 0.78 mV remained, from the
   CMFB's diode mirror, pair and tail, the reference replica and the 1.4 Mohm sense strips. Behind
   these lay the noise of ib itself, which the bias block brings from its 1 uA branch. A tail drop
   taken from a copy of ib carries 0.18 V times its relative noise, and that gave 0.44 mV at tt.

   Fix: the CMFB integrates. A 40/3 um pair, each half on a PMOS diode and the second half turned by
   an NMOS mirror, drives the sink gates through 6.5 kohm and 23 pF. Its zero sits near 1 MHz, so at
   40 kHz its transconductance is about 25 times that of the diode load it replaces. The crossover
   is 5.5 to 8.2 MHz (was 9.0 to 13.4 MHz) with 63 to 64 degrees of margin, and a 2 % C0 mismatch
   leaves 0.5 to 1.6 mV of 1 MHz common mode at the squarer gates (was 0.7 to 1.4 mV, in a one-off
   AC run of the charge amplifier with its squarer load at tt, ss -40 C and ff 85 C). Every current
   comes from a long-channel root on ib (24/16 um NMOS, 80/4 um PMOS), which also feeds the PMOS
   source diode. The reference keeps its form and its level (one input vgs over a 0.18 V drop, now
   10 uA into 1/13 of an input device over 18 kohm), and a 6.5 Mohm, 23 pF low-pass of 150 us
   follows it to remove the noise of ib. The sense strips are 600 kohm (were 1.4 Mohm). The two
   23 pF capacitors are NMOS gates, in inversion at every corner (vref 0.76 to 0.93 V, the zero's
   node 0.64 to 0.75 V). The output common mode stays within 4 mV of its former 0.75 to 0.93 V.
   Supply power at tt is 1196 uW (was 1151 uW).

   The low-pass would keep the common mode ramping for several hundred us after power-up, so a PMOS
   switch bypasses it until a timer (2 pF at vdd, discharged by about 12 nA from the root) runs out
   115 to 180 us after ib appears, after the end of a 100 us supply ramp. The power-up from a 1 us
   ramp then settles in 42 to 58 us (was 40 to 68 us). While en is low a pfet of 1/0.5 um (xon_timer)
   holds the timer node at vdd, so that a wake-up repeats this sequence and settles like a
   power-up, also after a 2 us low pulse.

   Two side effects were met on the way. A five-transistor CMFB amplifier, with one drain on the
   diode and one on the integrating node, moved its balance by 0.5 to 2 mV for 0.1 V of vdd and
   raised the supply step to 6.9 % at ss -40 C. With both drains on diodes the shift is below 3 uV
   and the step reads 1.8 to 2.8 % (was 2.1 to 3.9 %). With 300 kohm sense strips the least output
   after the 600 to 100 fF fall read -11.7 mV at ff -40 C. That figure depends on the phase of the
   overload relaxation at the step, not on the common mode. The unchanged design reads -11.8 mV
   there with the step at 56 us instead of 60 us. The 600 kohm strips, which load the outputs less,
   give 42.5 mV (was 41.7 mV).

   The table gives the estimates from ``.noise`` around the linearized detector, at 200 fF from
   100 Hz to 1 MHz with every poly resistor's noise, on the schematic with the detector core
   extracted, in uV rms. Before: ``signoff sim sweeps/sweeps.toml noise --corner C``. After:
   ``signoff run signoff/dumlaw.toml`` (rows ``output_noise`` and ``noise_point``), 2026-12-20. The
   deck's own transient of the whole channel agrees with its linearized operating point within
   0.02 to 0.09 %.

   ========= ====== ====== ====================== =========================
   Corner    Before After  Detector, bias, filter Charge amplifier, after
   ========= ====== ====== ====================== =========================
   tt        2665   436    362                    243
   ss -40 C  2418   309    250                    181
   ss 85 C   3150   511    427                    280
   ff -40 C  2170   346    282                    200
   ff 85 C   2636   555    471                    294
   ========= ====== ====== ====================== =========================

   The detector's own noise (the Rb strips, the squarers and the error amplifier's sense strips) now
   sets most of the total. The charge amplifier's common mode is 27 % of the power at ff 85 C, led by
   its sense strips (202 uV).

Output noise 555 uV rms at ff 85 C, 8 % below its row
   Cause: the contribution file of the noise bench at ff 85 C (``contributions.txt`` of
   ``signoff sim signoff/dumlaw.toml noise --corner ff_hot``) gave the charge amplifier 291 uV
   (27 % of the power, led by its two 600 kohm sense strips at 143 uV each), the error amplifier
   274 uV (24 %, led by its sense strips at 108 uV each), the squarers of the drawn core 270 uV
   (24 %), the two Rb strips 173 and 131 uV (15 %), the bias block 148 uV (7 %) and the filter
   83 uV (2 %). The Rb strip on gp was the largest single device (9.7 %), and tt showed the same
   order. Rb sets two of these paths. Its own noise reaches the input squarer gates below the
   Rb(Cc + Cgg) corner, and the charge amplifier's output common mode, its sense strips included,
   reaches them above it. That corner lay at 57 kHz, inside the filter's 106 kHz band, so both
   paths passed to the output with the gain that the input squarers give a common-mode gate
   voltage.

   Fix: Rb of 100 kohm (107.5 um strips, 1.4 us with Cc and Cgg). The gain from the charge
   amplifier's common mode to the output at 30 kHz falls from 8.7 to 5.6 at ff 85 C and from 8.3
   to 5.6 at tt, and the density of the Rb strips' own noise halves while their corner moves to
   114 kHz. The strips are half as long and no current is added. The high-pass takes 0.2 to 0.7 %
   more of the 1 MHz carrier at the gates, so the 200 fF output is 0.7 to 1.2 % lower. The
   conventional detector's bias resistors follow, as do the copies of the detector input in the
   noise, det_loop and ca_loop benches and in the model's charge amplifier block. At ff 85 C the
   core now gives 270 uV (33 %), the error amplifier 236 uV (25 %), the charge amplifier 213 uV
   (20 %), the Rb strips 136 and 104 uV (13 %), the bias block 108 uV (5 %) and the filter 83 uV
   (3 %).

   Other single changes gave less on copies of the ff 85 C deck. The charge amplifier's sense strips
   at 300 kohm gave 537 uV, its CMFB mirror (xmcn4 and xmcn5) at 2/8 um 548 uV, the error
   amplifier's sense strips at half their length 540 uV and Rb of 150 kohm 516 uV.

   The table gives ``noise_est_uv`` before and after in uV rms, the detector's and the charge
   amplifier's common-mode shares after, and the gain at 30 kHz from the charge amplifier's common
   mode (``cm_gain_30k``) before and after. All come from ``signoff sim signoff/dumlaw.toml noise
   --corner C`` with Rb of 200 kohm (before) and 100 kohm (after), detector core extracted, the
   other blocks as schematics. The deck's own transient agrees with its linearized operating point
   within 0.02 to 0.08 % after the change.

   ======== ====== ===== ====================== ================ ==============
   Corner   Before After Detector, bias, filter Charge amplifier Gain at 30 kHz
   ======== ====== ===== ====================== ================ ==============
   tt       436    366   318                    180              8.3 / 5.6
   ss -40 C 309    258   219                    136              7.2 / 5.0
   ss 85 C  511    428   375                    205              10.2 / 7.1
   ff -40 C 346    292   249                    151              5.8 / 3.7
   ff 85 C  555    471   418                    215              8.7 / 5.6
   ======== ====== ===== ====================== ================ ==============

   The other rows that the detector input reaches stay met. The second table gives each row at its
   worst corner. Before is the whole run (``signoff run signoff/dumlaw.toml``, 2026-12-20) and after
   is ``signoff sim signoff/dumlaw.toml BENCH --corner C`` at every corner, except ``mismatch`` and
   the seeded start-up, which run 30 seeds at tt. Both have the detector core extracted and the
   other blocks as schematics. The carrier row rises because the 1.4 us high-pass now sits nearer
   the carrier. The overload recovery at ss 85 C is 2.3 us slower, and its cause was not examined.
   The supply power (1194.3 uW at tt), the power-down rows (tt, ss 85 C and ff -40 C) and
   ``startup_carrier_seeds`` (9 of 30 seeds outside, as before) do not change.

   =========================== ================= =================
   Row                         Before            After
   =========================== ================= =================
   ``out200_typical``, mV      202.90            201.01
   ``out200_least``, mV        200.87 (ff -40 C) 198.54 (ff -40 C)
   ``out200_most``, mV         203.88 (ss 85 C)  202.21 (ss 85 C)
   ``gain_spread``             0.0100            0.0123
   ``spread_ratio``            75.3              62.1
   ``supply_step_peak``, %     2.83 (ss 85 C)    1.98 (ss 85 C)
   ``supply_step_residual``, % 0.60 (ss 85 C)    0.55 (ss 85 C)
   ``wake``, us                56.96 (ss -40 C)  49.53 (ss -40 C)
   ``startup_powerup``, us     57.21 (ss 85 C)   48.67 (ss -40 C)
   ``startup_carrier``, us     78.81 (ss 85 C)   79.83 (ss 85 C)
   ``pm_chargeamp``, deg       79.75 (ss -40 C)  80.00 (ss -40 C)
   ``pm_chargeamp_cmfb``, deg  62.85 (ss -40 C)  64.18 (ss -40 C)
   ``pm_detector``, deg        97.95 (ff 85 C)   97.33 (ff 85 C)
   ``carrier_frequency``, %    0.124 (ff -40 C)  0.279 (ff -40 C)
   ``falling_step``, us        29.74 (ss 85 C)   30.20 (ss 85 C)
   ``overload_recovery``, us   34.02 (ss 85 C)   36.36 (ss 85 C)
   ``overload_no_clamp``, mV   93.21 (ff -40 C)  95.46 (ss -40 C)
   ``model_agreement``, %      0.054 (ff 85 C)   0.087 (ff 85 C)
   ``mismatch``, sigma/mean    0.0333            0.0339
   ``startup_clamp_seeds``, us 17.26             16.43
   =========================== ================= =================

Benches
-------

- ngspice does not substitute a control variable inside ``alterparam dcap=${level}f``, so dC is a
  parameter in fF.
- ``wrdata`` of scalars taken in a transient plot repeats them for every time point, and
  ``shell echo ... >> file`` wrote nothing under the sign-off tool, so the benches echo
  ``level ...`` lines into their log, which the measurement script reads.
- The sign-off tool renumbers the devices of cells, so device currents cannot be probed. The
  folded current is read from the load degeneration voltage over a bench copy of that resistor.
- Two ``signoff sim`` runs of one bench at once share a run folder and clobber each other.
- The first step bench switched 200 fF onto each arm with kit NFETs on the 0.9 V virtual ground.
  At 1.62 V and -40 C they got about 0.7 V of gate drive and were partly off, so the step ran from
  148.7 to 269.6 mV instead of about 100 to 300 mV at ss -40 C and the settling figure there was
  measured on the wrong step. Fix: the added MIM capacitors stay on the arms, their far plates held
  at the carrier's mid level and then driven by the carrier (in phase on one arm, in antiphase on
  the other) through 100 ohm, from a zero crossing. The step and fall benches measure their own
  steady levels in short runs and hold the levels around each step to 2 % of them (rows
  ``step_levels`` and ``fall_levels``).
- ngspice's ``.if`` in the shared bench include, meant to choose between the kit sensor and the
  fixed-value sensor, left the kit's parameters undefined once the kit models were loaded. The
  carrier and ADC load are therefore one include (``carrier.inc``), the kit sensor a second one
  that includes it (``bridge.inc``), and the fixed-value sensor has a deck of its own.

Crossed corners
---------------

Each block's shortest bench was run once, outside CI, at six corners that the specification's
ranges allow but the sign-off corners do not cross: sf and fs (1.8 V, 27 C), ss with res and cap
low (1.62 V, -40 C), ff with res and cap high (1.98 V, 85 C), ff at 1.62 V and 85 C, and ss at
1.98 V and -40 C (``corners/crossed.toml``, ``make crossed``, schematic, 2026-12-20). The bias and
filter benches were run before the error amplifier was resized, which they do not include; the
charge amplifier's after its common-mode reference was moved to ib; the detector loop and the
channel on the final circuit. Every row of those benches held, so no case was kept as a row of
its own.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figures over the six crossed corners
   * - bias
     - overdrive 281 to 411 mV (ss corners least)
   * - ca_loop
     - differential margin 78.5 to 80.8 deg, common-mode margin 85.7 to 86.7 deg, loop gain at
       1 MHz 32.3 to 45.4
   * - filter_loop
     - margin 74.3 to 83.6 deg, corner 81.6 to 142.9 kHz, 41.9 to 50.0 dB at 2 MHz
   * - filter_sweep
     - gain error at most 0.0055 %, least vds - vdsat 106 mV
   * - det_loop
     - detector loop margin 101.4 to 109.3 deg, error-amplifier CMFB margin 67.2 to 82.6 deg
       (both from ``signoff sim corners/crossed.toml det_loop``, 2026-12-21, after the CMFB
       repair), Cc/Cgg 7.5 to 9.7
   * - channel
     - 200 fF output 198.0 (ss, res and cap low) to 207.4 mV (ff, res and cap high), -2.6 to
       +2.0 % of tt; power 1016 to 1281 uW

Detector core layout
--------------------

The core (the four squarers and the 26-unit divider) is drawn by ``layout/detcore.py`` with
klayout.db and judged by its own configuration, ``signoff/detcore.toml``: Magic's full rules and
the kit's KLayout deck (on one thread), Magic's capacitance-only extraction and netgen's match.
Area 5435 um2 (the configuration's figure ``detcore.area_um2``). The channel's configuration names
the same GDS for detcore, so every bench that holds the detector simulates the extracted core.

The quad has two rows, each one diffusion with the source shared in the middle: Mp1 and Mf1 on
top, Mf2 and Mp2 below, so each pair lies on a diagonal with its centroid at the quad's centre.
The gates are contacted on the rows' outer sides only, and the drains meet through the channel
between the rows: na on a met2 track, nb on met3 where it crosses na. The divider's outp half
takes the even places of the 26, the outn half the odd ones, with a dummy strip on vss at each
end; each half's four R2 units have the centroid of its nine R1 units (place 12 for the outp half,
13 for the outn half), and the outn half is the outp half turned by 180 degrees, links and tracks
included, so the halves see the same heads, stubs and met2 tracks. Only cm (joined past the right
dummy) and the two leads to the feedback gates break that turn.

Extracted wire capacitance, summed over each net's coupling (build/extracted/detcore.spice of
``signoff extract signoff/detcore.toml detcore``, 2026-12-20): na 10.6, nb 11.4, fp 19.5, fn 15.9,
cm 13.4, gp 8.6, gn 9.3 fF, against the 15, 15, 10, 10 and 10 fF that the schematic had estimated
for na, nb, fp, fn and cm. The estimates were removed from ``cells/detcore.spice``.

The whole run with the core extracted (``signoff run signoff/dumlaw.toml``, 2026-12-20) moved
most figures by less than 0.2 % against the last run with the estimated loads: out200 203.19 mV
at tt against 203.32, 201.15 to 204.17 mV over the corners. Two moved more. The mismatch row
read 2.99 % against 3.30 %, because the extracted devices carry other instance names and so draw
other random values over the same 30 seeds (30 seeds estimate sigma within about 13 %). The least
output during the 600 to 100 fF recovery at ff -40 C fell from 75.9 to 41.7 mV (limit 0 mV). That
figure is the bottom of a fast transient in which the squarer gates' mean sits a few mV below cm
(the gate-swing rectification noted under the overload rows), so it reacts to the extra 5 to
10 fF on fp and fn. Its source was not isolated further.

Failures met while drawing, each with its cause and fix:

- Contacts on a shared ring side. The divider's tap ring shares its left side with the quad
  ring's right side, and both first placed their licons and mcons there, at different offsets.
  Cause: two contact columns on one 0.17 um tap merged into wide cuts (KLayout licon.2, ct.1_b,
  ct.2; Magic licon.2 and mcon.2, 114 to 216 places). Fix: the quad ring leaves the shared side's
  contacts to the divider ring.
- Latch-up distance (LU.2). With taps only on the ring, the middle of each 16 um row lay more
  than 15 um from a p-tap (Magic, two places at the quad's centre line). Fix: a p-tap across the
  channel between the rows, joined to the ring and to the shared sources. The planted layout
  fault (``tests/faults/channel_tap_dropped.patch``) takes it out again and is caught by DRC.
- The core bench's first cut drove the divider ends through 2 kohm; the divider's 0.77 uA dropped
  1.5 mV across it, so the feedback gates swung 1.5 % less than the input gates and the bench read
  -3.0 % of pair imbalance that was not in the core. The error amplifier holds outp and outn
  inside its own loop, so the bench now drives them directly: 0.000 % extracted, 3e-8 % on the
  schematic at tt.
- No failure, noted for the record: Magic extracts the 1.41 um strips as
  ``sky130_fd_pr__res_high_po_1p41`` with l = 42 um for a drawn body of 42 um between the heads
  (drawn as the kit's own generator draws them), and netgen equates that with the schematic's
  generic ``sky130_fd_pr__res_high_po`` w = 1.41, so the schematic keeps the generic name.

Behavioural model
-----------------

The model (``model/dumlaw.va``) follows the equations of the plan block by block, and its
parameters come from six short block decks (``model/blocks``) that the bench ``model`` runs at the
corner it is run at: Cf and Rf from the charge amplifier's feedback network alone, the charge
amplifier's gain at 1 MHz with its detector load (which gives the loop-gain error eps_ca), the
detector's static law at 50 and 150 mV a side (ka = a/beta and e0 = E/beta^2), its time constant
after a 5 % rise (gl), the filter's AC response and offset, and the bias block's vgsq. The
transistor channel at 200 fF runs in a deck of its own, and nothing of it feeds a parameter.

Failures met while building it, each with its cause and fix:

- The first agreement reached 1.5 % at ss -40 C (0.3 % at tt). Cause: the detector's output
  common mode cm sits up to 3 mV from vcm (from -3.1 mV at ss -40 C to +2.0 mV at ff 85 C), and
  the filter, fed from outp alone, passes that offset to the output; no parameter carried it.
  Fix: a parameter dcm, cm - vcm at the 200 fF level, taken as the mean of the two levels of the
  static-law deck, whose amplitudes bracket it. Agreement then 0.009 to 0.053 % over the five
  corners (``signoff sim signoff/dumlaw.toml model``, each corner, 2026-12-20, core extracted).
- With dcm added to the Verilog-A source but an OSDI file compiled before, ngspice took the
  unknown instance parameter without a word and the output did not move. ``make model``
  therefore compiles on every call, and the sign-off target depends on it.
- A linear polarity clamp left a false DC solution near -10 V when e0 is negative, and the
  operating point landed on it. The clamp term now grows with the square of the depth below
  vclamp, faster than Vo^2. e0 is negative at every corner (-8.2e-5 V^2 at tt), so the nominal
  zero-carrier output sits at the clamp, as on the transistors.
- ngspice's ``meas avg`` ran each window about 15 ns past its end, which biased the one-period
  means of the step deck by about 0.1 mV. The block decks resample to a 10 ns grid and average
  whole periods.
- The 50 mV level of the static-law deck had not settled at ss 85 C after 60 us (the loop is
  slow at small levels), so it runs 90 us and the fit refuses a level whose last two 10 us means
  differ by more than 0.1 %.

Power-down
----------

The input en (1.8 V CMOS, active high) is the last port of ``dumlaw`` and of each leaf that it
stops: ``bias``, ``chargeamp``, ``erramp`` (through ``detector``) and ``filter``. Each leaf makes
the complement with its own inverter, and its switches are the last group of the cell, so no
existing device was resized, removed or rewired. With en low the nodes below are pulled, and the
reference generator is switched off by the same signal, so the replica no longer sinks iref.

.. list-table::
   :header-rows: 1
   :widths: 12 44 22 22

   * - Cell
     - To vss
     - To vdd
     - Left to its own diode
   * - bias
     - iref (and vgsq, which is vcm, through the filter), sink1 to sink4
     - pgate
     -
   * - chargeamp
     - ib, vbn, nd0, nd1, nq0, nq1, cn4, vcmfb, outp, outn
     - vbp, vqp, cd1, cd2, and the start-up timer
     - vbpc, vbnc
   * - erramp
     - ib, vcmfb, y, z, o1a, o1b, and outp, outn through 150 kohm
     - vbp, vbf, dc2, dk
     - vbpc, vbnc
   * - filter
     - ib, c1, o1, and out through 100 kohm
     - pb
     - pc

The mirror gates are pulled by weak switches, nfet 0.42/8 um (5 to 11 uA over the corners at 1.8 V)
and pfet 0.42/5 um (2.0 to 2.6 uA), so that each line moves in about a microsecond. The exception is
vbf, whose 85 pF or so of source gates take a pfet of 4/1 um. The second-stage gates o1a, o1b (error
amplifier) and o1 (filter) are clamped by nfet 2/0.5 um switches on the same edge that releases the
outputs, and the outputs then fall through 150 and 100 kohm, so the Miller current keeps ma, mb and
z within 0.1 V of vss. The switch sits on the output side of each of these strips, because the
strip's capacitance on outp cost 0.8 degrees of error-amplifier CMFB margin at ss -40 C. The charge
amplifier's outputs are pulled by nfet 1/0.5 um switches and fall within about 0.1 us. They must not
fall after cm, because gp and gn follow cm only through Rb (2.8 us) but follow those outputs at once
through Cc. Falling first, they leave gp and gn 0.13 to 0.19 V above vss (tt), and both then decay
to vss with cm. With en high again the channel starts as from a supply ramp.

In the benches the reference is a current source with 100 ns edges and 50 Mohm of output resistance
on a supply of its own, so the supply current is that of the channel's vdd pin. The reference's 50
Mohm, through the weak iref switch, leaves vcm a few mV above vss. The figures below come from
``signoff sim signoff/dumlaw.toml powerdown`` and ``... wake`` at each corner (schematic, core
extracted). The powerdown bench settles at 400 fF, lowers en at 90 us and holds it low for 40 us.
The wake bench starts one run from the operating point with en low (a power-down long enough for
every node to discharge) and raises en at 5 us, and gives the other run a 2 us low pulse at 80 us
from the settled 200 fF output.

.. list-table::
   :header-rows: 1

   * - Corner
     - Supply current, nA
     - Least margin to -0.3 V and vdd + 0.3 V, mV
     - V(vcm) at the end of the hold, mV
     - Wake after a long power-down, us
     - Wake after the 2 us pulse, us
   * - tt
     - 6.7
     - 240.7
     - 2.79
     - 60.2
     - 55.5
   * - ss -40 C
     - 6.7
     - 246.8
     - 2.39
     - 67.3
     - 59.0
   * - ss 85 C
     - 8.1
     - 248.3
     - 4.08
     - 78.5
     - 69.5
   * - ff -40 C
     - 6.9
     - 237.7
     - 1.75
     - 45.1
     - 42.7
   * - ff 85 C
     - 8.7
     - 237.8
     - 3.13
     - 53.3
     - 50.4

The least margin is set by inn, which the carrier swings by about 60 mV around vss once the charge
amplifier is off. Every other node of the channel, saved whole in a rerun of the same deck, stays
between -96 mV (ma, ss 85 C) and vdd + 73 mV (sa, ff -40 C). V(vout) ends within 0.2 mV of vss.

With en high the switches leave the existing figures as they were. The table compares runs of the
same benches before and after (``signoff sim``, schematic, core extracted).

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Figure
     - Before
     - After
   * - channel, tt
     - out200_mv, power_uw
     - 203.19, 1151.4
     - 203.19, 1151.4
   * - channel, ss 85 C
     - out200_mv, power_uw
     - 204.17, 1018.6
     - 204.17, 1018.6
   * - startup, tt
     - powerup_us, carrier_us
     - 52.66, 52.54
     - 52.66, 52.53
   * - startup, ss 85 C
     - powerup_us, carrier_us
     - 67.75, 81.24
     - 67.75, 81.24
   * - ca_loop, tt
     - pm_dm_deg, pm_cm_deg
     - 79.67, 86.66
     - 79.67, 86.63
   * - det_loop, tt
     - pm_deg
     - 100.28
     - 100.33
   * - det_loop, ss -40 C
     - pm_deg
     - 105.65
     - 105.74
   * - filter_loop, tt
     - pm_deg
     - 79.38
     - 79.36
   * - bias, tt
     - vov_mv
     - 351.31
     - 351.31

The error-amplifier CMFB margin at tt moved, because its loop was then measured at the operating
point without carrier, which has two states at tt. The output may sit at the polarity clamp
(y = 0.34 V, outp 8.7 mV below cm) or just above zero (y = 0.08 V), and a 150 us run without
carrier stays in whichever state it starts from. The solver chose the second state before and
chooses the first now. Dropping either the pgate switch or the sink-stack switches from the
netlist brings the old state back, although neither carries current with en high. That margin
was combined with the wrong sign then, and its figures were removed (Error-amplifier CMFB margin
below 50 deg, hidden by the loop bench's sign).

Failures met while building it, each with its cause and fix:

- Nodes kicked past the rails by fast switches (tt). The first cut pulled every gate line,
  cascode gates included, with 1/0.5 um switches. na and nb rose to 2.18 V and the filter's pr to
  2.37 V, and the sink stack's inner nodes fell to -0.53 V. Cause: a device turned off within
  nanoseconds drops its channel charge on whatever isolated node it drains into, for example the
  folding sources' 5000 um2 of gate into na and nb once the cascodes and squarers were off. Fix:
  weak switches, so that each line moves in about a microsecond.
- Nodes between two off devices carried past the rails (ff -40 C). With weak switches on every
  gate line, the node between the charge amplifier's CMFB mirror and its cascode (cx1) rose to
  2.32 V, vdd + 0.34 V, and stayed there, while the sink stack's inner nodes fell to -0.36 V and
  nd0 and nd1 to -0.23 V. Cause: such a node has a few fF of junction, so the gate overlap carries
  more than half of the gate swing that follows cut-off into it, and nothing discharges it. Fix: the
  cascode gates are left to their own diodes, which drift off over tens of microseconds and keep
  each node under a cascode tied to the line that the cascode drains into. Where every gate of a
  stack is pulled (the sink stack on iref, nd0 and nd1 under ib and vbn), the inner nodes get weak
  switches of their own.
- Operating point failed at ss. The kit's nfet_01v8 bin for 0.42/20 um has a negative pclm at the
  ss corner, and ngspice stops on it. Fix: 0.42/8 um.
- A floating mirror gate alone does not break the budget. With the charge amplifier's vbp switch
  left out, the supply current after the 40 us hold was 0.96 uA at tt and 0.99 uA at ff 85 C,
  under both limits. The planted fault ``iref_left_to_replica`` therefore
  leaves out the iref switch instead: vcm then ends 397 to 536 mV above vss over the five corners
  and ``powerdown_outputs`` fails at each of them.
