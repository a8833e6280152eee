Design review
=============

npath300 is the 8-phase active harmonic-rejection N-path filter on which atalaya
is proved: four differential paths, each a resistor-weighted mixer into a
telescopic OTA with an RF‖CF network, up-converted onto a shared output. Before
any design work its plan went through a design review in which concrete cases
were worked through it at the worst corner, with real loads and parasitics.
This page keeps the result. Each finding is given with its failing case, its
severity, the fix taken into the plan (or the reason for none) and the test or
run that covers it. Where that test or run belongs to a part that is not built
yet, the step of the order of work in *atalaya-npath architecture* (section
"Order of work") that builds it is named.

DR-1 to DR-15 come from the first review, after which the plan was fixed.
DR-16 to DR-19 come from a second review of the fixed plan, whose cases were
worked out without simulation. Each of them was recomputed or simulated for
this page, as described under `Runs behind DR-16 to DR-20`_, and each holds.
Their rules are not yet part of the plan. DR-20 is an architecture change of
the OTA that was made after both reviews, and DR-21 to DR-25 come from the
review of that change. DR-29 to DR-33 come from the review of the plan after
the first filter on the schematic, DR-34 from the second simulations of the
harmonics bench, and DR-35 from its first mismatch samples. DR-36 and DR-37
were found while building the loop testbench, and DR-44 by the substitution
study (DR-38 to DR-43 belong to the plan's review of the short form of the
testbenches).

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 8 34 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - serious
     - With R1 + Ron = 2.5 kΩ each virtual ground sees 1.04 kΩ, and a
       telescopic OTA loaded by RF acts as a transconductor, so the loop gain
       is only gm·R_vg ≈ 1.4 at 1.3 mS. The passband gain came out at 4.6 to
       5.7 dB, under the 8 dB row.
     - Impedance level raised about four times (R1 + Ron ≈ 10 kΩ, RF ≈ 33 kΩ,
       CF ≈ 1.2 pF) with gm ≈ 2.5 mS, so that T0 ≥ 8 at every corner and
       ≥ 10 at tt. The gain formula carries the factor
       (1 − 1/(gm·RF))·T0/(1 + T0).
     - ``atalaya size npath`` predicts T0 of 11.2 to 12.1 over the locked
       corners, and ``tests/test_size_npath.py`` holds the half-circuit loop
       gain and the periodic model's loss to this worked case. The ``gain``
       row holds on the filter's schematic at five corners, least 8.44 dB at
       ss_hot and 300 MHz (``doc/npath.md``), and stays pending until the
       filter is drawn.
   * - DR-2
     - serious
     - The feedback factor was taken as R1/(R1 + RF) = 0.25 where it is
       R_vg/(R_vg + RF) = 0.12, and the load that each T/8 window hands to a
       path 45° away (C_o of 0.2 to 0.3 pF) was left out. A linear model lost
       1.1 to 2.3 dB more than the budget.
     - Three-branch β throughout. C_o counts the pin load and the eight
       up-conversion pairs, \|Zout·Y\| ≤ 0.15 at ss_hot, and the gain is
       predicted from the periodic model with an OTA macromodel. The bench
       loads each pin with 50 fF, and the datasheet also gives 100 fF and
       200 fF.
     - The periodic model of ``atalaya/lptv.py`` with the OTA macromodel and
       C_o predicts the gain (``doc/npath.md``). It predicts \|Zout·Y\| of
       0.18 to 0.28, over the 0.15 target at ss_hot, which is listed
       (``atalaya:zout_loading``) until the up-conversion pairs were sized
       for gain with their gate load counted; it is now 0.11 to 0.14. The
       ``gain_prediction`` row holds on the schematic at five corners within
       1.07 dB. Datasheet gain against load (step 7).
   * - DR-3
     - serious
     - The budget 1.24 × 3 = 3.72 is 11.4 dB, and less 1.5 dB of loading it is
       9.9 dB, not 11 dB. Each pin sees 12 branches (259 Ω a side against
       50 Ω), so a gain referred to the source EMF loses another 1.5 dB.
     - Gain is referred to the pins, in the bench and in the tool alike. The
       budget was redone.
     - The periodic model refers its gain to the pin voltage
       (``atalaya/npath.py``), and so does the ``gain`` bench.
       ``tests/test_gain_bench_model.py`` runs the bench's post script on an
       ngspice transient of the model's own network and gets the model's gain
       within 0.05 dB.
   * - DR-4
     - serious
     - A 3·fclk tone leaves ripple at 2·fclk and 4·fclk on the path outputs,
       and the windows return it to 3·fclk. With a loop gain near 0.3 at
       600 MHz, HR3 came to 29.5 dB by hand and 30.4 to 32.2 dB in a linear
       model, under 30 dB once 16 ps of skew is added.
     - Loop gain at 2·fclk and 4·fclk is a sizing target, and HR3 and HR5 are
       predicted from the periodic model with the real OTA. With the gm of
       DR-1 the same model gave 47.8 dB.
     - ``atalaya size npath`` predicts the loop gain at 2·fclk (0.50 to 0.79)
       and 4·fclk (0.18 to 0.34), and HR3 and HR5 of 72.6 dB and 81.0 dB or
       more without mismatch, from the periodic model with the OTA
       macromodel (``doc/npath.md``). ``hr3`` and ``hr5`` rows at five corners
       (step 5). Prediction beside measurement in ``atalaya check`` (step 6).
   * - DR-5
     - serious
     - Without a PMOS cascode the DC gain is at most the pair's gm/gds (26 dB
       at L = 0.5 µm). With one added, the output ceiling was 0.62 V at fs and
       0.56 V at ff 85 °C, under the 0.70 V that ±0.2 V needs, and the tail
       kept only 0.24 V at ss −40 °C and 1.425 V.
     - PMOS cascode named, input pair n-well tied to ``vdda``, swing ±0.15 V
       with every device saturated, PMOS cascode V_DSAT ≤ 0.08 V at ff 85 °C,
       tail sized for ss −40 °C at 1.425 V.
     - ``ota_dc_gain`` row at five corners, run on the schematic (see
       `OTA bench`_), and on the extraction in step 1. ``size ota`` prints the
       swing per corner (step 2). Crossing at ss −40 °C, 1.425 V (step 7).
       The gain of the plain cascode led to DR-20.
   * - DR-6
     - serious
     - The up-conversion switches carry the output swing. At 0.7 V and fs a
       10 µm switch is 1.13 kΩ, the series pair 2.25 kΩ, and with 0.18 pF on
       the pin τ ≈ 0.41 ns, the whole 0.42 ns window.
     - The pin must settle to 1% within T/8 at VCM + 0.15 V at fs and at
       ss −40 °C. Down-conversion overdrive is checked with ``vddd`` at
       1.425 V.
     - ``size npath`` prints the settling per corner (step 4). A full-swing
       ``gain`` run in the crossing study (step 7).
   * - DR-7
     - serious
     - If ``rf_half`` halves RF where the sizing computes it, CF is derived
       from it and doubles, the bandwidth stays at 8 MHz and
       ``spec:bandwidth`` does not fail.
     - The patch halves RF as written to the design, after CF is fixed.
     - The ``rf_half`` fault entry, and a pytest that the patched RF·CF is half
       the clean one (step 6).
   * - DR-8
     - serious
     - Without its start-up branch the reference stays off (under 12 nA for
       3 µs at five corners), but the output carries a steady feedthrough.
       Judged against its own end values the run settles at once, and
       ``spec:startup`` passes.
     - The start-up bench voids unless its end state has at least 8 dB of
       gain, and it measures with ``meas … when`` so that a run that never
       settles voids too. DR-16 shows that the end state is still no steady
       reference.
     - The ``no_startup`` fault entry (step 6). A pytest of the post script
       on a synthetic dead waveform, which must void (step 3).
   * - DR-9
     - serious
     - The benches had 15 min on 8 cores, 120 core-minutes against a target
       of 90. Counting runs gave 76 to 150 core-minutes before the AC benches
       and extraction.
     - Budget counted in tones. ``gain`` and ``harmonics`` split so that
       harmonic tones run at 300 MHz only, noise at tt only, and a tone on the
       extracted filter must cost at most 30 s at tt. The short form shrinks
       by points, never by corners.
     - CI prints the core-minutes of ``signoff run`` (from step 1). The cost of
       a tone is recorded at the first extraction of the filter (step 5).
   * - DR-10
     - minor
     - VCM with τ = 40 ns needs 4.6·τ = 184 ns to come within 5 mV, over its
       150 ns. The serial start-up chain came to 812 ns with the ss_hot RC.
     - τ ≤ 28 ns, and the chain is budgeted at 250 + 200 + 212 ns.
     - ``startup`` row, at cell level (step 3) and on the filter (step 5).
   * - DR-11
     - minor
     - With the kit's corners and tc1 = +514 ppm/K, RF·CF moves +32% and
       −27%, not +27% and −24%, so 8 MHz becomes 6.1 and 11.0 MHz.
     - Corrected, with 1 MHz of margin below 12 MHz stated.
     - ``bandwidth`` row at five corners (step 5).
   * - DR-12
     - minor
     - The supply current is highest hot with low resistors (+35% to +68%),
       not at ff_cold, and no corner or crossing ran that case.
     - Crossing added at 85 °C, low resistors, 1.575 V. Nominal supply held
       at or under 2.3 mA.
     - The crossing study (step 7).
   * - DR-13
     - minor
     - A 7:5 weight ratio is 1.005% off √2, outside the plan's own 1%.
     - Limit 0.3%, realised with 17:12 units.
     - The layout checker reads the unit counts (step 6).
   * - DR-14
     - minor
     - The plan said that the T/8 windows also reject a 3·fclk tone. They
       return it with 1.9 dB of loss.
     - Text corrected. Rejection rests on the down-conversion alone.
     - The runs of DR-4.
   * - DR-15
     - minor
     - ``atalaya check --corners tt,ss,ff`` names ss, but the lock names
       ss_hot. An ss table at 27 °C with nominal passives predicted 8.0 MHz
       against about 6.2 MHz.
     - A process name means the locked corners with that process, with their
       temperature and passives. An unknown name is an error.
     - A pytest that ss maps to ss_hot and that an unknown corner and the kit
       name nokit fail (step 2).
   * - DR-16
     - serious
     - The start-up bench takes its steady state from the end of its own
       1.1 µs run. For a gain of 4.0·(1 − 0.5·e^(−t/1 µs)) the end value is
       3.33 (10.46 dB), the 8 dB check passes and the row reports 0.85 µs,
       while the steady gain is 12.04 dB and is reached within 0.5 dB only at
       2.19 µs. The output common mode is judged the same way.
     - Rule for the start-up bench: the steady gain and output common mode
       come from a second run at the same corner, enabled from its operating
       point and settled, and the 8 dB check applies to that run. The
       start-up run voids when its end state lies outside 0.5 dB or 20 mV of
       that reference. The second run adds about six tones to the CI budget
       (300 ns at five corners).
     - ``core_startup`` takes its settled values from an enabled operating
       point and voids a waveform that ends outside its band
       (``benches/post/core_startup.py``). ``tests/test_core_startup_post.py``
       gives 2.19 µs on this waveform over 3 µs and voids it over 1.1 µs. The
       filter's ``startup`` bench is pending (step 5).
   * - DR-17
     - serious
     - The input pins are biased only through R1 and RF, (33 kΩ + 4.14 kΩ)/4
       = 9.3 kΩ a side, through an input coupling capacitor that has no value
       in the plan. With 1 nF, τ = 9.3 µs and discharged pins reach only
       0.051 V 1 µs after enable. At that input level the OTA keeps 6% of its
       transconductance, which puts T0 near 0.6 (compare DR-1).
     - Rule for the pin table, datasheet and start-up budget: a coupling
       capacitor of at most 10 pF a pin. It charges the pins from 0 V to
       within 50 mV of VCM in 214 ns (254 ns with the ss_hot resistors), which
       is counted after the CMFB in the start-up chain (876 ns serial, under
       the 1 µs limit). The start-up bench runs with that capacitor and
       discharged pins.
     - ``core_startup`` runs with 10 pF pin nodes discharged at the start,
       and the filter's ``gain`` bench couples its source through 10 pF a
       pin. The pin table, the datasheet and the filter's start-up bench are
       pending (steps 5 and 7).
   * - DR-18
     - serious
     - The noise bench relies on transient noise, in which ngspice resistors
       make no noise, so the weight resistors are left out. They alone give
       an input-referred noise resistance of 0.745·(R1 + Ron) = 7.4 kΩ
       differential against the 100 Ω source, NF ≈ 18.8 dB against the 10 dB
       stretch row.
     - Rule for the noise bench: ``trnoise`` sources for R1, RF, the switches
       and the source. The lowest R1 that the supply row allows. The
       calculation is recorded against the noise row, which cannot be met
       within the 4 mA supply row (see the runs below).
     - Pending until the noise bench exists (step 5).
   * - DR-19
     - minor (stretch row)
     - A single baseband pole cannot give 30 dB at 50 MHz from the centre at
       any permitted bandwidth: 18.5 dB at 12 MHz, 22.0 dB at 8 MHz,
       28.0 dB at 4 MHz. 30 dB needs 3.16 MHz, under the 4 MHz bandwidth
       row.
     - Rule for ``size npath`` and the loop, bandwidth and harmonic models: a
       second baseband pole, placed so that 30 dB holds at ff_cold while the
       bandwidth stays within 4 to 12 MHz at ss_hot and ff_cold (about
       10 MHz nominal with the first pole at 4 MHz). A capacitor across the
       OTA inputs is held down by the loop, so it must be sized with the loop
       counted, and the loop gain at 2·fclk and 4·fclk (DR-4) and the phase
       margin must be checked with it. No binding row is traded for this
       stretch row.
     - ``atalaya size npath`` places the second pole at the midpoint of each
       weight resistor, at 11 MHz, and predicts 30.3 dB or more at 50 MHz with
       the bandwidth at 6.3 to 10.4 MHz over the locked corners
       (``doc/npath.md``). The ``sweep`` bench is pending (step 5).
   * - DR-20
     - serious
     - The plain PMOS cascode gave 39.5 to 47 dB of DC gain across the five
       corners in schematic simulation, under the 50 dB OTA row. fs is worst,
       where the pair drain is squeezed, because the pfet_01v8_lvt threshold
       runs from about 0.34 V at fs to 0.67 V at sf.
     - The PMOS cascodes are regulated. Folded single-ended NMOS boosters
       hold each pair drain at a replica level ``x``, about one pair threshold
       above ``vcm``. The change then went through a design review of its
       own, run apart from the design work with only the requirements, the
       plan and the netlist. Its findings are DR-21 to DR-25.
     - ``ota_dc_gain`` and ``ota_phase_margin`` rows at five corners on the
       extracted layout, in every CI run (see `OTA bench`_).
   * - DR-21
     - serious
     - The ±0.15 V swing did not fit with every device saturated. At fs the
       booster tail ``btail`` had −6 mV, and at fs and ff at 85 °C the PMOS
       cascode had −92 to −98 mV. The swing check looked at the main stack
       alone, so the booster devices were never checked.
     - Boosters 4 → 12 µm with the replica 3.3 → 10 µm, the fold devices'
       gates moved from ``vss`` to ``rn``, and ``vncdiode`` resized. Every
       booster and CMFB device is now in the swing check. With the sizing of
       ``atalaya size ota`` every device holds at the five locked corners
       (least +18 mV), and ff and fs at 85 °C still miss (−40 to −99 mV) and
       are listed.
     - ``python3 -m atalaya.study headroom`` and ``crossings``
       (``doc/ota_study.md``). Pending row ``atalaya:ota_swing_crossings``.
   * - DR-22
     - serious
     - The CMFB had a fixed offset of +8 to +24 mV above VCM, because
       ``cmload`` needed 96 µA where the balanced pair gave about 90 µA. In
       the filter that error drives current through RF and R_vg into the VCM
       divider, which four OTAs moved by up to 70 mV in the reviewer's model.
     - ``cmload`` 40 → 42.5 µm, which ``atalaya size ota`` now finds from the
       CMFB diode's balance. With its sizing the output common mode lies
       within 7 mV of VCM at the locked corners and within 20 mV over the
       crossings. In ``core_startup`` the pin nodes settle at the OTA output
       common mode and VCM at 0.496 V to 0.497 V, with no DC path from the
       pins into the divider.
     - ``doc/ota_study.md`` and ``doc/bias.md``. Pending row
       ``atalaya:ota_pin_bias`` until the filter shows it.
   * - DR-23
     - minor
     - Four OTAs at 556 µA each with the bias and the divider came to
       2.34 mA, over the plan's 2.3 mA nominal cap.
     - The ``vnc`` branch halved and its start-up leak weakened. The OTA now
       draws 540 µA at tt besides its 10 µA reference, about 2.28 mA in all
       with the bias and the divider.
     - ``idd`` column of the crossing table. ``supply_current`` row on the
       filter (step 5).
   * - DR-24
     - minor
     - When the reference arrives the NMOS loads turn on at once, while
       ``pbias`` slews into about 2.2 pF of PMOS gates for about 75 ns. The
       outputs sit near 0 V and then overshoot to 0.6 V. Settling still came
       to 608 to 810 ns, under 1 µs but over the 700 ns target.
     - Two enable-kick MIMs in the OTA, from ``en`` to ``vnc`` and from the
       OTA's ``enb`` to ``pbias``, each sized by ``atalaya size ota`` to move
       its node by 75% of its operating level at once. The reference now
       arrives 21 to 63 ns after ``en`` and the outputs no longer sit at 0 V,
       but they still overshoot to 0.76 to 0.96 V.
     - ``core_startup`` rows on the extracted cells (``doc/bias.md``). The
       overshoot stays listed (``atalaya:ota_enable_order``).
   * - DR-25
     - minor
     - The CMFB tail ``cmtail`` was in triode at −40 °C and 1.425 V with the
       bench's ideal 10 µA (−17 mV at ss, −37 mV at sf).
     - Listed. After the changes of DR-21 and DR-23 the study gives +4 mV at
       ss and −19 mV at sf. The reviewer's beta-multiplier model gave 0.77 to
       0.81 of the current there, and +7 to +20 mV.
     - ``crossings`` table. Pending row ``atalaya:ota_swing_crossings``.
   * - DR-26
     - minor
     - At cold crossings VCM misses its 130 ns budget in ``core_startup``:
       133 to 138 ns at ss −40 °C 1.425 V over the passive corners, 160 ns
       and 179 ns at sf −40 °C 1.425 V. VCM is within 5 mV by about 105 ns,
       and then the OTA outputs' start-up overshoot (0.86 V to 0.97 V)
       lifts it by 7 to 10 mV through the four OTAs' gates on ``vcm``.
     - None yet: the cause is the overshoot of DR-24, and a larger
       ``cvcm`` with half the divider still gave 169 ns at sf −40 °C.
     - Pending rows ``atalaya:bias_vcm_crossing`` and
       ``atalaya:ota_enable_order``.
   * - DR-27
     - minor (stretch row)
     - The power-down current of the bias cell and four OTAs is 5.22 µA at
       fs 85 °C 1.575 V with low resistors, over the 5 µA stretch row, before
       the filter's switches are added. ``mpv`` leaks 3.3 µA through the
       divider, and ``mse`` and ``msi`` leak 0.85 µA into ``nb``, which
       ``mnoff`` sinks, so the start-up branch is not free of static
       current in power-down there.
     - ``mpv`` and ``mse`` at L = 1 µm, with ``mpv`` widened to 20 µm to
       hold VCM. The schematic then draws 1.09 µA there in power-down, and
       the extracted cells 0.0004 µA to 0.07 µA at the locked corners, where
       every ``core_startup`` row still holds.
     - The stretch row ``core_power_down`` at the locked corners
       (``doc/bias.md``).
   * - DR-28
     - minor
     - The ``vnc`` kick passes its operating level at hot crossings: 0.941 V
       against 0.839 V at ff 85 °C 1.575 V, and 1.126 V against 0.917 V at
       fs 85 °C 1.575 V from a real power-down state, because ``vnc`` rests
       at 0.17 V to 0.39 V there and the kick is sized from 0 V. ``pbias``
       passes its level by 4 mV to 12 mV. No settling row was affected.
     - The sizing comment now says so. The kick could be sized from the
       highest resting level of ``vnc``.
     - The ``core_startup`` rows at the five locked corners.

   * - DR-29
     - serious
     - Tones at fclk and 3·fclk in one run: any asymmetry (16 ps of skew on
       one side branch, a mismatch sample) opens the 3·fclk tone's transfer
       to fclk, which then lies on the fclk tone's own bin and is lost, so
       HR3 reads 6 to 7 dB high. Offsets placed symmetrically about fclk fail
       the same way through their images.
     - The ``harmonics`` bench runs the tones at fclk, 3·fclk and 5·fclk
       each alone. The ``sweep`` bench puts its offsets on a 2 MHz grid,
       positive at 2 mod 4 MHz and negative at 0 mod 4 MHz, so every image
       lands on an empty bin.
     - The ``harmonics`` and ``sweep`` benches. The shared sweep run against
       one run a tone on a mismatch sample (``python3 -m atalaya.tone_study
       images``, ``doc/npath.md``).
   * - DR-30
     - serious
     - A 2-core CI machine: 175 tones at 30 s are 87.5 core-minutes before
       DRC, LVS and extraction, and the start-up references, the clocked
       supply run and the faults' rebuilds were not counted.
     - Every run counted against 75 core-minutes for the whole
       ``signoff run``. Each tone bench prints ``cpu_s``, ngspice's own
       analysis time, and ``make check`` prints the CPU of the whole run.
     - The CPU table of ``doc/npath.md``. Not met yet: pending row
       ``atalaya:ci_budget``.
   * - DR-31
     - serious
     - ``weight_half`` gives HR3 of 32.1 dB at tt and 31.1 dB at ff_cold on
       the schematic, so ``spec:hr3`` (30 dB) can't catch it.
     - The fault stays against ``spec:hr3``, listed as not caught. A second
       entry, ``weight_half_design``, holds the same patch to the 40 dB
       ``hr3_design`` row.
     - Both fault entries and the pending row of the first.
   * - DR-32
     - medium
     - The path loop crosses over near 300 to 470 MHz while its load
       switches at 2·fclk, so a held-clock AC probe describes neither state.
     - Once, at ss_hot and ff_cold, the held figure is compared with the
       clocked filter, and the worse is reported.
     - The ``loop`` bench and ``python3 -m atalaya.loop_study clocked``
       (``doc/npath.md``, "The clocked filter"). The clocked loop follows the
       pair-off intervals within 0.4 dB and has 2° to 3° more margin (85.64°
       against 83.47° at ss_hot, 90.09° against 87.21° at ff_cold), so the
       held figure that the bench prints is the worse.
   * - DR-33
     - medium
     - The midpoint MIMs put the filter near 0.2 mm², and 400 to 800 µm of
       met3 on the output nets adds 35 to 70 fF to each 50 fF load, which
       the model puts at 0.7 dB and 1.5 dB at ss_hot and 300 MHz, where
       0.44 dB of gain margin is left.
     - Midpoint MIMs counted in the area, up-conversion pairs gathered at
       the output pins, output and phase wiring carried into the model.
     - The model carries 400 µm of output net and 600 µm of phase line in
       its layout view, from the kit's capacitance per µm of metal 3, and
       the sizing holds the rows with them (``doc/npath.md``, "Switch
       edges" and "Views"). The layouts must meet those lengths and replace
       them by extraction (pending rows ``atalaya:cell_path`` and
       ``atalaya:cell_npath300``).
   * - DR-34
     - medium
     - On the schematic the transfer of a 3·fclk or 5·fclk tone to fclk
       reads −50 to −58 dB and moves with the time step and tolerance (−56.3
       dB at T/80, −47.6 dB at T/60, −58.7 dB at T/160 with a relative
       tolerance of 1e-4, for the 3·fclk tone at tt). It is a numerical
       floor, and it sets HR5 at tt and ss_hot.
     - The bench prints each transfer beside the rejection, and the level of
       the empty bins of each run (``hr3_floor_db``, ``hr5_floor_db``).
       Error that repeats every period lands on the multiples of fclk and
       does not show in the empty bins, so the step study of
       ``doc/npath.md`` stands for it.
     - ``doc/npath.md``, section on the harmonics bench.
   * - DR-35
     - serious
     - Found on the first mismatch samples: the paths' DC offsets (10 to
       30 mV at the OTA outputs) are up-converted by the output windows into
       a tone at fclk, 3·fclk and 5·fclk of their own. It read −23.2 to
       +6.1 dB of the fclk tone's output at fclk, so HR3 read −6 to 22 dB in
       ten samples at tt, where the transfers themselves give 47 to 60 dB.
     - The ``harmonics`` bench runs a fourth time without a tone and takes
       that output off each tone's output before the transfers are formed.
       It prints the level as ``spur_fclk_dbc``. The ``gain`` and ``sweep``
       benches do not do so yet. On the schematic at the locked corners the
       level is under −200 dBc, but an extracted filter with a systematic
       offset will need it.
     - ``spur_fclk_dbc`` of the ``harmonics`` bench. Pending row
       ``atalaya:bench_offset_spur`` for the gain and sweep benches and for
       the spur as a figure of the filter.
   * - DR-36
     - medium
     - Found while building the ``loop`` bench: both loops of a path lie
       inside the ``path`` and ``ota`` cells, and ``signoff`` supplies those
       cells as drawn, so no bench can break a wire there for a Middlebrook
       or Tian probe, and no probe source may stay in a signed-off cell.
     - The bench injects AC currents at two ports of each loop and takes the
       return ratio of the amplifier from the 2 × 2 impedance matrix. At tt
       it agrees with a double injection at broken wires on a copy of the
       netlist within 0.16% in UGB and 0.11° in margin
       (``python3 -m atalaya.loop_study probe``). The drawn filter must
       label ``vgp``, ``vgn``, ``op``, ``on`` and ``sense`` of path 0.
     - ``doc/npath.md``, "Loop testbench". Pending row
       ``atalaya:cell_npath300`` holds the labels.
   * - DR-37
     - serious
     - Found while predicting the held loop: the emitted schematics give the
       kit's devices no ``ad``, ``as``, ``pd`` or ``ps``, and the kit's
       models take them as 0, so no figure on the schematic carries junction
       capacitance. The switches put it on the pins and output pins, and the
       OTA's 600 µm cascodes on its outputs.
     - The held-state loop model counts the junctions as drawn, and predicts
       the OTA loop's crossing 8% to 11% under the schematic's. The extracted
       filter will carry them, as the extracted OTA does.
     - Not yet covered: pending row ``atalaya:schematic_junctions``.
   * - DR-44
     - serious
     - Found by the substitution study on commit 87e84f8: the model gave
       the gain 0.72 dB high at 300 MHz and 1.94 dB high at 500 MHz at tt,
       and replacing only the up-conversion pairs by ideal switches brought
       the schematic within 0.06 dB of it (``python3 -m atalaya.study
       substitution``). The drivers' edges of 250 ps to 370 ps, in windows of
       417 ps and 250 ps, decide how long a pair conducts, and the pair's
       middle node floats between its two windows.
     - The model draws every switch as the drawn device under its driver's
       edges, from the tables, with each pair's channels at its outer
       terminals, and the sizing chooses the pairs and drivers with it
       (``doc/npath.md``, "Switch edges" and "The up-conversion pair").
     - ``python3 -m atalaya.pair_study`` (within 0.13 dB of the transistor
       pairs at tt), the gain testbench on the schematic at every corner
       (within 0.32 dB at 100 MHz and 300 MHz, 0.55 dB at 500 MHz), and
       ``tests/test_edges.py``.
   * - DR-45
     - serious
     - Reported on the schematic filter: power-down leaves the AC-coupled
       pins near vdda, outside the OTAs' input range, and enabled from
       there the filter fails the start-up row at ss_hot.
     - None yet.
     - Pending rows ``npath300:spec:startup`` and
       ``atalaya:input_coupling``.

DR-26 to DR-28 come from a review of the bias cell and the enable kicks by a
reviewer who had no part in them and had the requirements, the plan, the
design and the sign-off results. The reviewer ran ``core_startup`` on the
extracted cells at 16 crossings, slow enable edges, short enable pulses, a
supply ramp, 225 operating points of the supply and 30 mismatch seeds, and
found no fault that fails a binding or project row at the locked corners. The
mismatch runs gave a supply of 3.34 ± 0.26 mA at ss 85 °C 1.575 V with low
resistors, at most 3.80 mA, so the margin to the 4 mA row is thin there.

OTA bench
---------

The ``ota`` bench measures the OTA open loop with its CMFB closed and 1 pF on
each output. Each output is returned to the opposite input through 1 GH, so
the operating point is held against offset and the AC response above a few
mHz is open loop. The bench prints ``dc_gain_db``, ``ugb_mhz`` and ``pm_deg``
only when the gain at 1 Hz lies above 0 dB with a phase within 5° of zero and
then falls through 0 dB exactly once. The phase is unwrapped from 1 Hz, so a
response past −180° gives a negative margin. ``tests/test_ota_bench.py`` runs
the same deck on ideal linear models and holds the figures to closed form.

The figures of the bench at the five locked corners, on the schematic and on
the extracted layout, are in ``doc/ota.md``.

Runs behind DR-16 to DR-20
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 8 46 46

   * - ID
     - What was run
     - Result
   * - DR-16
     - The gain 4.0·(1 − 0.5·e^(−t/1 µs)) evaluated in Python, and the time
       found at which it enters a 0.5 dB band around its value at 1.1 µs and
       around its final value.
     - 10.46 dB at 1.1 µs. Within 0.5 dB of that at 0.853 µs, and of the
       12.04 dB final value at 2.190 µs.
   * - DR-17
     - The pin RC from (33 kΩ + 4.14 kΩ)/4. The OTA schematic at tt, open
       loop with both inputs at a DC level from 0.05 V to 0.5 V and 1 pF on
       each output.
     - 9.29 kΩ. With 1 nF the pins reach 0.051 V at 1 µs. With 10 pF they
       come within 50 mV of 0.5 V in 214 ns. The unity-gain frequency, which
       scales with gm at a fixed load, is 17 MHz at 0.05 V, 125 MHz at 0.3 V,
       277 MHz at 0.45 V and 296 MHz at 0.5 V.
   * - DR-18
     - A transient run of 1 MΩ in parallel with 1 pF in ngspice 45. The
       closed form 2·(1 + √2)·π²/64 for the input-referred noise resistance.
       An ideal-switch model of the four paths in numpy (R1 + Ron = 10 kΩ,
       RF = 33 kΩ, 8 MHz, ideal virtual grounds, 100 Ω source), noise of the
       weight resistors against noise of the source near fclk, seeds 7, 11
       and 13.
     - The resistor gave 0 V rms against 64 µV for kT/C. The closed form
       gives 0.745 and NF 18.8 dB. The model gave NF 18.7 to 19.0 dB, and a
       pin-referred gain of 12.20 dB against 12.24 dB from the gain formula.
       For NF ≤ 10 dB the weight resistors alone would need R1 + Ron ≤ 1.2 kΩ,
       which at T0 ≥ 8 needs about 16 mS per OTA, roughly 10 mA for the four
       tails.
   * - DR-19
     - Single-pole and two-pole attenuation at 50 MHz in Python, with both
       poles moving with RF·CF (+32% at ss_hot, −27% at ff_cold). A linear
       half circuit (R_vg = 4.14 kΩ, RF = 33 kΩ ‖ 1.2 pF, gm = 2.5 mS,
       400 kΩ and 0.3 pF at the output) with a capacitor at the virtual
       ground.
     - Second pole at 20 MHz nominal: 30.6 dB at tt, 25.6 dB at ff_cold. At
       10 MHz nominal: 40.9, 36.1 and 30.8 dB at ss_hot, tt and ff_cold, with
       a bandwidth of 5.35, 7.06 and 9.67 MHz. In the half circuit 3.8 pF at
       the virtual ground (an R_vg·C pole at 10 MHz) added 1.1 dB at 50 MHz,
       and 20 pF gave 31.5 dB.
   * - DR-20
     - The ``ota`` bench on the schematic and on the extracted layout at five
       corners (``doc/ota.md``).
     - 57.5 to 59.4 dB and 67.1° to 69.8° on the extracted layout.
