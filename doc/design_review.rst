Design review
=============

The plan was given with the requirements and the locked limits to three
reviewers who had no part in writing it. They worked concrete cases through it
with short ngspice runs and small charge-conservation models, and reported
only faults they could show. Every finding was then fixed in the plan, and
no limit was eased. A second review worked further cases through the fixed
plan.

Coverage is given as the project stands after build step 1 (the comparator)
and its repairs for the cold and the low supply, after the DAC unit of step 2 with its switch
benches, after the sizing loop of the node window and full scale, which
sets the unit, Vref, the full scale and the switches together, and after
the sampler's sizing, schematic and layout. Steps are
numbered as in the plan's build order. A row that is not built yet stands in
``signoff/pending``, under ``valdra:`` or under its specification row, until
its step lands, so you can read there what is still open.

Findings
--------

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The loop misses 10.3 to 12.1 fF of idle switches on each rail, so
       code 32 moves by about 4 LSB against the 0.5 LSB ``carry_model`` row.
     - high
     - MIM units from w and l, device capacitance from a small-signal run per
       FSM phase.
     - Not built yet (steps 5 and 6).
   * - R2
     - A 0.42/0.84 um gate peaks at 44 kOhm at ss 125 C but 1.1 MOhm at
       ss -40 C. At ff -40 C, tracking leaves 39 to 75 mV on C0.
     - high
     - On-resistance over the node window at every corner and crossing.
     - ``valdra characterise`` sweeps every switch candidate over the node
       window at the three locked corners and the crossings, and
       ``valdra size`` holds every design to all of them. No transmission
       gate meets the track at ff -40 C with the whole core's rail
       capacitance, which stands in ``signoff/pending`` as
       ``valdra:sizing:switches``. The rows ``budget_track``,
       ``budget_sharing`` and ``budget_step`` measure the three probe cases
       on the extracted DAC unit at the locked corners, and are met there
       with the 30 ns benches, with ``signoff/crossings.toml`` at ss -40 C
       and ff 125 C. The bootstrapped switch is costed as a study. The
       reworked ``settling`` row comes with the whole core (step 6).
   * - R3
     - DNL at codes 127 and 128 is 7 Vos/LSB, so a 2.01 mV residual gives a
       missing code. The plan allowed a 4 mV step.
     - high
     - Residual within 0.7 mV, step within 1.4 mV, range from the measured
       sigma (about 14 mV).
     - Partly. The trim is drawn, and ``valdra size`` sizes it from the
       measured offset (test ``prs-5.1``: a 1.82 mV residual gives 0.906
       LSB and is refused). The trimmed rows come in step 6.
   * - R4
     - With CLKC low the pair's gm is zero, and with CLKC high the operating
       point is the latch's metastable point.
     - high
     - CLKC and both integration nets held at mid-integration.
     - The ``noise_model`` bench holds both integration nets at their
       mid-integration voltage from its own decision transient and fails
       when the static pair current lies more than 10 % from the
       transient's (1.4 % to 1.6 % on the extracted comparator). Tests
       ``noise_model-`` cover the gap on both sides of 10 %.
   * - R5
     - A doubled kT term moves the model by only 1.41 in V/sqrt(Hz), so a
       model at 0.85 of ``.noise`` still passes with the fault.
     - high
     - Compare in V^2/Hz at 100 MHz.
     - The ``noise_model`` row in V^2/Hz at 100 MHz (-0.2 %, +16.6 % and
       -21.9 % at tt 27 C, ss 125 C and ff -40 C), and the ``noise_kt``
       fault, which doubles the model and fails the row at every corner.
       The noise factor comes from ``valdra characterise`` at every corner,
       with its own Boltzmann constant, so the fault cannot cancel.
   * - R6
     - An error frozen when a switch opens is also in the reference value,
       so it reads zero.
     - high
     - The reference is the same conversion with every low phase ten times
       longer. Codes near 100, 108, 148 and 156 are added.
     - Not built yet (steps 5 and 6).
   * - R7
     - ``trnoise`` does not repeat under a seed, so a 0.9 mV comparator
       fails the 1.0 mV row in about 11 % of CI runs.
     - medium
     - Noise sources only in the ``noise`` and ``spectrum`` benches.
     - Fixed for step 1. A unit test runs the noiseless offset bench twice
       with one seed and requires identical figures. The noise bench uses
       held Gaussian ``trrandom`` sources, and test ``noise-2.2`` runs it
       twice with one seed on a stand-in and requires identical figures.
   * - R8
     - A pair sized to 3.33 mV predicted fails the clean row if the bench
       reads 30 % high, and passes the halved-pair fault if it reads 30 %
       low.
     - high
     - Close the pair on the 40-sample bench at 3.3 to 3.5 mV measured.
     - Fixed. The ``offset_sigma`` row on the extracted comparator, and the
       halved-pair fault (a ``[[fault]]`` entry), which must fail it.
   * - R9
     - With the DAC's kT/C noise, 1.0 mV of comparator noise gives 43.8 dB,
       below the 44 dB stretch row.
     - medium
     - ``valdra size`` budgets 0.5 mV rms at ss 125 C, the 0.6 mV of the
       ideal loop less what the rails add at step 8 (R16).
     - ``valdra size`` sizes the unit capacitor for the SNDR row with
       0.5 mV of comparator noise, and the stretch row
       ``budget_comparator_noise`` holds the noise bench to it at ss 125 C.
       The spectrum bench comes in step 5.
   * - R10
     - With one unit at 70 fF, DNL is 0.00 LSB for C0 and +/-0.18 LSB for
       C8, so a fault on an end unit would not be caught.
     - medium
     - The fault shrinks C3 (about +11 LSB) and states why.
     - Not built yet. The fault on C3 comes with the whole core's layout in
       step 6.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 6 40 30 24

   * - Case
     - Failing case
     - Fix
     - Covered by
   * - C1
     - With VIP at 1.8 V and VIM at 0 V, an off crossed switch with its
       body tied to a terminal has its body junction forward biased by
       1.35 V.
     - Bodies stay at VSS and VDD. The chosen switch is proved off with
       1.8 V across it.
     - The ``switch`` bench on the extracted DAC unit, with the supply
       across a plate's four open switches: 117.6 pA at ss 125 C and
       244.6 pA at ff 125 C and 1.8 V, picoamperes where a forward-biased
       junction would draw microamperes.
   * - C2
     - A capacitive trim scales with the pair's I/gm, roughly with absolute
       temperature. A part trimmed from 8 mV at 27 C keeps 2.6 mV at 125 C
       (1.3 LSB of DNL). Held: the full trim moved by 27 % from 27 C to
       125 C in an exploratory run (see Comparator below).
     - Trimmed samples are also run at 125 C and -40 C under a stated retrim
       rule, with the range sized at -40 C and the step at 125 C.
     - Not built yet (step 6).
   * - C3
     - The floating rails' common mode rises during evaluation, by about 100
       to 200 mV in an exploratory transient with 25 fF from each rail to
       ground.
     - The offset and decision benches drive the comparator from floating
       rails.
     - Fixed in step 1. The decision inside the extracted core comes in
       step 6.
   * - C4
     - The settling and carry benches can start with tracking complete,
       because the operating point puts the input on C0 at t = 0.
     - Both benches run one whole conversion and measure the next.
     - Not built yet (steps 5 and 6).
   * - C5
     - The power row leaves out about 2.7 uW that the control pins deliver
       to the switch gates at 2.0833 MS/s.
     - The power bench also counts every control-pin source, against the
       unchanged 15 uW limit.
     - Not built yet (step 5).
   * - C6
     - At -40 C and 1.62 V, rails at 0.9 V, the PMOS pair had about 0.7 V
       of source-gate voltage and gave no decision in 30 ns.
     - NMOS input pair under the mirrored latch.
     - ``crossing_decision_low_supply``, 1.93 ns at worst.

Second turn
-----------

The plan's new parts were read again against the requirements and the
measured comparator. These findings were fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R11
     - Each rail's capacitance Cg to ground is sampled with C0, so every
       transition moves by 1/(1+k) with k = Cg/(2 Cunit). A 100 fF rail
       capacitor with 100 fF units shrinks the full scale to +/-1.2 V, and
       the 10 pF that removed the lift in a probe to +/-35 mV, while DNL,
       INL, decision and kickback read easier.
     - high
     - No rail capacitance is added to mend the comparator. The cold
       decision is mended at the pair by the kickback cancellation
       capacitors (see Comparator below). The loop prints the full scale,
       which becomes a row of the project's own.
     - ``crossing_decision_cold`` with 25 fF per rail. The full-scale row
       comes with the behavioural loop (step 5) and stands in
       ``signoff/pending`` as ``prs_core:spec:full_scale``.
   * - R12
     - Sizing every switch for ss -40 C by width alone takes about
       1,350 um of gate, more than 20 uW of drive and about 0.9 nA of
       sampling-switch leakage at ss 125 C.
     - high
     - A leakage ceiling at ss 125 C and ff 125 C and a 4 uW share for the
       switches and their inverters bound every switch size. A crossing is
       closed inside them or listed.
     - ``valdra size`` refuses a role past either limit (tests
       ``size-2.4`` to ``size-2.6``) and marks the nearest candidate with
       ``fits 0``. The ``switch`` bench measures the drawn switches' gate
       energy (1.35 pJ a conversion at worst, 2.81 uW) and their leakage.
       The crossings stand in ``signoff/pending`` with their figures.
   * - R13
     - SAMPLE decoded from the state register rises during S7's
       evaluation, and the test pair 10110010 and 01001101 lets a
       bit-reversed FSM with an inverted comparator pass.
     - high
     - SAMPLE falls at least 1 ns before CLKC rises, RS opens at least
       1 ns before the same unit's rail switch closes, rail switches change
       only while CLKC is low, and the test codes are 11010000 and
       01100111.
     - The XSPICE FSM ``prs_fsm`` and its ``fsm`` bench, whose tests
       (``fsm-``) read back 11010000 and 01100111, measure both gaps
       (2.1 ns and 34.4 ns at tt 27 C) and fail on copies with a gap of
       0.9 ns or a rail control that changes while CLKC is high.
   * - R14
     - A 30 ns window on every offset transient makes about 1,700
       transients four times longer, and a noise bench that runs until its
       scatter is small enough needs about 9,400 decisions near 0.95 mV.
     - medium
     - Each transient of the offset, decision, kickback and energy benches
       ends once an output has fallen (``stop when``), with the
       converter's whole 30 ns evaluate phase as the window. The noise
       bench's decision count is fixed in advance.
     - Tests ``benches-2.1`` (a 29 ns decision is timed) and
       ``benches-2.2`` (a 31 ns one gives no figure). The noise bench's 161
       decisions a corner are set from the 1.45 s that a decision takes and
       6 minutes of CI for its three corners, and it prints the scatter.
   * - R15
     - The comparator's input capacitance is already in its extracted
       netlist, and no step has all nine units on the rails, so adding
       both to the bench's 25 fF could pass the cold row in the bench while
       the core misses it.
     - medium
     - Each bench takes only what lies outside the comparator, with the
       switches set as at its step, and prints it (``cgnd_ff``). It stays
       25 fF until the core is extracted.
     - The printed ``cgnd_ff`` of every comparator bench. The decision
       inside the extracted core comes in step 6 and stands in
       ``signoff/pending`` as ``valdra:review:decision_in_core``.

Third turn
----------

The signed-off DAC unit showed that the switch sizing and the full scale
rested on wrong assumptions. Findings R16 to R20 came from the unit's
extraction and from short ngspice runs of the kit's transmission gates, and
R21 to R25 from a reading of the changed plan against the requirements and
the measured cells. Each was fixed in the plan. Figures given as "about" are
hand estimates or come from a small charge model of the ideal loop.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R16
     - The locked limits assumed a +/-1.8 V input (LSB 14.06 mV). The
       extracted DAC unit's rails give k1 = 1.15 to 1.20, so at Vref = 0.9 V
       the full scale is +/-0.82 V and the LSB about 6.4 mV. A
       comparator-side error at step i then weighs (i + ki)/i times what the
       benches read, 2.2 times at step 1 and about 1.15 times at step 8.
     - high
     - The lock holds ``full_scale`` at +/-0.8 V or more, and the locked
       rows that state LSB read it as 6.25 mV, which is never easier than
       the true LSB of a design that meets that row.
     - Partly. Test ``size-7.1`` refuses a full scale 1 mV under +/-0.8 V,
       ``size-8.2`` checks the predicted full scale against
       2 Vref/(1 + k1) by hand, and the sizing run of ``make``
       (``tclsh bin/valdra size``) prints the full scale, k1, k8 and the
       LSB. The unit's rows are read again in 6.25 mV, ``budget_track`` at
       0.3125 mV and ``budget_step`` in LSB times the step number, and
       ``decision`` and ``crossing_decision_cold`` run at 0.3906 mV. The
       loop's ``full_scale`` row comes in step 5 and stands in
       ``signoff/pending`` as ``prs_core:spec:full_scale``.
   * - R17
     - With 1.8 V and 0 V on its terminals, a 0.84/1.68 um gate at
       L = 0.15 um leaks 258 nA at ff 125 C, which ruled out short switches.
       With both terminals inside the node window (0.45 to 1.35 V) the same
       gate leaks 34 pA, because every off gate is then at least 0.45 V
       beyond both terminals.
     - high
     - Each role's leakage is taken at the terminal voltages that it holds
       while open, and the sizing refuses any node outside the window.
     - Partly. ``valdra characterise`` measures each candidate's leakage
       with the window's edges on its terminals, and test
       ``characterise-2.5`` holds that figure to a plain DC run of ngspice
       at ff 125 C within 20 %. Tests ``size-7.2`` (a reference level or
       the input 1 mV outside the window) and ``size-7.3`` (leakage 1 %
       over the ceiling) must be refused. The leakage bench on the drawn
       unit at the window's edges comes with the DAC unit redrawn from this
       sizing and stands in ``signoff/pending`` as
       ``valdra:crossing:fsm_windows``.
   * - R18
     - The sampling switch was sized from its peak over 0 to 1.8 V, though
       its input stays within 0.9 V plus or minus half the full scale. The
       peak then fell at an edge that the converter never reaches.
     - medium
     - Every role is sized from its on-resistance inside the node window.
     - Partly. ``valdra characterise`` sweeps each candidate over the window
       only (tests ``characterise-5.x`` read the window), and the sizing
       run prints the window that every role is sized over with the peak
       and its voltage at every corner.
   * - R19
     - The track bound took 25 fF a rail, but the extracted rails carry
       about 150 fF at step 1 with the comparator. A 24 ns track then needs
       about 7 kOhm rather than the 40 kOhm allowed, and the SCMP switch in
       series with the rails was left out.
     - high
     - The track time constant is Rs (Cg + 2 C0) + Rc Cg, with Rc the SCMP
       switch and Cg the whole core's capacitance from each rail to ground.
     - Replaced by R26's fix. The track now runs through the bootstrapped
       sampler, and its time constant is Rs (Cg + 2 C0) with Cg from the
       whole core at step 1 and the sampler's junctions added. Test
       ``size-7.4`` refuses a time constant 1 % over its bound,
       ``size-8.3`` checks it by hand, and ``size-8.6`` holds it against a
       transient of C0 and the rails through the sampler's switch at
       tt 27 C (0.747 ns against 0.745 ns). ``budget_track`` reads the
       drawn sampler's extraction with C0 and the whole core's Cg on the
       rails.
   * - R20
     - The 65 fF unit was set from the smallest switch's beta, and the full
       scale was found afterwards from the rails that the unit gives. A
       wider track switch raises Cg, which lowers the full scale and asks
       for a larger unit.
     - high
     - ``valdra size`` solves the unit, Vref, k1, the full scale and the
       switch roles as one loop and names the bound that decides each.
     - Tests ``size-7.1`` to ``size-7.5`` place a case just past each bound
       (full scale, window, leakage, track and switch power) and must be
       refused. In ``size-7.6`` unequal candidates given in both orders
       must pick the same size, and in ``size-5.railcap_missing`` and
       ``size-5.railcap_garbled`` a missing or garbled railcap figure
       stops the sizing before anything is written. The
       sizing run prints each quantity's deciding bound.
   * - R21
     - At Vref = 0.9 V the ``full_scale`` row allows k1 of at most 1.25.
       The core's rail wiring and the VSS plane under it add about 20 fF a
       rail, so a 65 fF unit gives k1 near 1.35 and about +/-0.76 V. At
       65 fF the planted 70 fF unit is a growth of 7.7 %, and with a unit
       near 72 fF it would move DNL by less than 0.9 LSB.
     - high
     - k1 comes from the same whole-core Cg as the track time constant and
       stays between 1.0 and 1.25 at every corner, which puts the unit near
       80 fF (k1 about 1.09, +/-0.86 V).
     - Not built yet (steps 5 and 6). ``size-7.1`` refuses a short full
       scale for the railcap figure that the sizing is given. The whole
       core's railcap and the VSS plane stand in ``signoff/pending`` as
       ``valdra:cell:prs_core`` and ``valdra:cell:rail_plane``, the loop's
       row as ``prs_core:spec:full_scale`` and the C3 fault as
       ``valdra:fault:unit_c3_70ff``.
   * - R22
     - The power table gave the comparator 8 uW, but the signed-off
       comparator takes 0.54 to 0.65 pJ a decision (9.0 to 10.9 uW). With
       4 uW for the switches and 1 uW for the references the core needs
       15.9 uW against the 15 uW row.
     - high
     - The switches' share is cut to 3 uW, and the comparator keeps its
       8 uW share and its missed row. The margin is 0.1 uW until the
       comparator meets its share.
     - Partly. Test ``size-7.5`` refuses switch power 1 % over the 3 uW
       share, and ``budget_comparator_energy`` stays in
       ``signoff/pending``. The power bench on the core, which prints each
       share against the table, comes in step 5 and stands there as
       ``prs_core:spec:power``.
   * - R23
     - The first fix of R16 put every budget in 6.25 mV, but k shrinks the
       input LSB and not the code step that a unit carries (Vref/64,
       14.06 mV). Code 128 then read 1.12 LSB of DNL a millivolt of offset
       instead of about 0.5, against equation 2.33. The same slip gave
       0.27 mV for the comparator noise budget (about 0.5 mV), 46 fF for the
       kT/C minimum (9 to 20 fF) and 21 pA a switch for the leakage ceiling
       (about 47 pA).
     - high
     - Each error is referred to the input by where it sits, as in the
       plan's table under Operation. The locked rows keep 6.25 mV, and the
       project's own budgets and the trim use the table.
     - Partly. Test ``size-8.1`` checks the DNL of code 128 from an offset,
       (7 + k8 - k1) Vos/(Vref/64), by hand at one point and as 0.498 LSB
       at 1 mV with k = 0. The sizing run prints the code step, the leakage
       bound and the trim's DNL a millivolt. The project's own rows follow
       the table, ``budget_track`` at 0.3125 mV (0.05 LSB of the input),
       ``budget_sharing`` at 1.4 mV (0.1 code step across a unit),
       ``budget_leakage``, and ``budget_comparator_noise`` at 0.5 mV at
       ss 125 C. The loop's own 1.0 mV case comes with the behavioural loop
       in step 5.
   * - R24
     - The track could start once the last decision had latched. C1 to C7
       are still on the rails then, because SAD and SAC open only while
       CLKC is low, so the input drives about 1,250 fF instead of 280 fF.
       SAMPLE also closes the reference and VMID switches, which ties VIP
       to VREFP, VREFN and VMID through the rail switches.
     - high
     - The track runs in S0's low phase only.
     - The ``fsm`` bench measures ``gap_track_ns``, the time from the last
       SAD or SAC opening to SAMPLE rising (1.2 ns), and fails under 1 ns.
       Tests ``fsm-2.1`` and ``fsm-2.2`` hold it to the stated delays, and
       ``fsm-3.4`` plants a SAMPLE gate that leaves 0.9 ns and must fail.
   * - R25
     - The loop was to be checked against a transistor-level conversion at
       -1.7 V, twice past the full scale. Both give code 0, so a loop with
       no device capacitance, or twice too much, passes, and the plates sit
       outside the node window.
     - medium
     - The transition into code 8 (about -0.77 V), found by bisection at
       transistor level, is held to the loop within 0.2 LSB. A loop without
       the 11 fF of device capacitance a rail misses it by about 4.7 LSB.
     - Not built yet (steps 5 and 6). The cross-check needs the behavioural
       loop and the whole core, and stands in ``signoff/pending`` as
       ``valdra:review:device_capacitance``.

Fourth turn
-----------

The sizing in the node window showed that no transmission gate tracks C0
and the rails at ff -40 C. Finding R26 came from the sizing note and from
short ngspice runs of the kit's devices, and R27 to R30 from a reading of
the changed plan with runs of the switch note's bootstrapped study cell.
Each was fixed in the plan.

.. list-table::
   :header-rows: 1
   :widths: 6 36 8 26 24

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R26
     - The track passed the input through a sampling gate onto C0 and an
       SCMP gate onto the rails. With the 0.84/1.68 um gate in both places
       and 177 fF a rail that is 11.8 ns at ff -40 C against 3.11 ns. A
       wider gate raises Cg on every unit and costs full scale.
     - high
     - C0 is sampled by a bootstrapped ``nfet_01v8`` on each plate (the
       ``sampler`` cell), and its plates are strapped to the rails, so the
       track is Rs (Cg + 2 C0).
     - ``valdra characterise`` sweeps the sampler's switch over the window
       at every corner and boost, and test ``characterise-2.6`` holds its
       on-resistance against a transient RC within 10 % (+0.8 %).
       ``valdra size`` chooses a 0.75 um switch at a 1.25 V boost, with a
       track time constant of 1.40 ns at ss 125 C against its bound of
       1.56 ns with a margin of 2. Tests ``size-7.4`` and ``size-7.10``
       refuse a track just past its bound and check the choice, and
       ``size-8.6`` holds the formula against a transient. On the
       extraction ``budget_track`` leaves at most 0.16 uV at the end of
       SAMPLE at the three locked corners, and ``sampler_layout-2.2``
       holds the bench's time constant against the network's slow pole
       (0.865 against 0.888 ns at tt 27 C).
   * - R27
     - The study cell's release cascode reached a VDS of 2.0 to 2.2 V at
       turn-off, and its charging pfet a VBS of -0.4 V, at the window's
       top.
     - high
     - The top plate is charged through an nfet driven by a clock doubler,
       and the bottom plate is grounded before the gate is released.
       ``valdra size`` takes the least boost that meets the track with
       margin.
     - The ``stress`` bench on the sampler's extraction, at the three
       locked corners (``budget_stress`` and ``budget_stress_body``) and at
       both crossings (``signoff/crossings.toml``), with the rails preset
       to the window's middle and to the edges opposite the inputs: at most
       1.898 V and at least 0.010 V of VBS margin at the locked corners,
       and the rows ``crossing_stress_cold`` and
       ``crossing_stress_body_cold`` at -40 C at every process. Tests ``stress-1.x`` to
       ``stress-5.x`` run stand-ins just past and just inside 1.95 V and
       the VBS range, with unequal worst devices in both orders, and a
       missing or garbled netlist.
   * - R28
     - The first conversion after reset had almost no boost, so its sample
       was off by 25 to 70 LSB and a stress bench over it passed with no
       boost at all.
     - high
     - Every bench that holds the sampler measures the second conversion,
       and ``stress`` fails when the gate-to-input voltage in the measured
       track is under 1.0 V.
     - The ``stress`` bench measures the second conversion. Its stand-ins
       with a boost of 0.19 V (the reset case) and 0.99 V must fail the
       run, and 1.01 V must pass. The sizing's boost floor of 1.25 V keeps
       1.03 V at ff 125 C and 1.62 V. The README and the switch note tell
       the user to discard the first conversion after power-up.
   * - R29
     - The track budget was charged with the pedestal, which is linear in
       the input and moves no transition.
     - medium
     - ``budget_track`` holds the residue at the end of SAMPLE, and
       ``budget_pedestal`` the pedestal's deviation from its endpoint line.
     - The ``pedestal`` bench on the extraction bends by 0.097, 0.154 and
       0.094 mV at the three locked corners against 0.3125 mV, with a gain
       of about -0.1 % printed beside it. A layout mirrored in placement
       only bent it by 0.50 mV, so the halves are mirrored in routing too.
       Tests ``sampler_benches-*`` hold the fit against a hand-made set of
       five pedestals with a known bend, in both orders, and a missing,
       garbled, short or unspanned set fails.
   * - R30
     - The boost cross-check took Cp from the extraction, which keeps the
       device capacitance inside the models, so it read 17 to 24 % high.
     - medium
     - Cp comes from a small-signal run of the extracted sampler with its
       devices, and the boost is compared at both edges of the window.
     - Test ``sampler_layout-1.1`` takes Cp from a small-signal run of
       the extraction and compares VDD Cb/(Cb + Cp) with the ``stress``
       bench's boost at tt 27 C: +1.6 % at the window's bottom and +8.7 %
       at its top, inside the 10 %. The small-signal run reads high at the
       top, probably because the gate's rise also charges the cascode's
       middle node and the switch's channel. The sizing takes Cp from the
       stress bench on the extraction instead (16.4 fF), and its boost
       agrees with the bench's at tt 27 C within 1 %.

Comparator
----------

Each trim bit k is 2^k unit nfets (0.42/0.15 um), five bits on each side,
used as MOS capacitors with the gate on the integration node and source and
drain driven from the trim pin by an inverter. On the nominal extracted
cell, with the offset bench and only the trim pins changed (outside CI),
one unit moves the trip point by 0.32 mV at -40 C, 0.38 mV at tt 27 C and
0.41 to 0.44 mV at 125 C, inside the 1.25 mV step. Code 31 moves it by
9.5 to 9.9 mV at -40 C, 11.4 mV at tt 27 C and 12.0 to 13.1 mV at 125 C,
so the range falls short of the 11.9 mV that the sizing asks for below
125 C, as case C2 predicts. The trim is sized again with the trimmed rows
in step 6.

The input pair is an nfet of 36 um on each side at L = 0.15 um, with a
2 um tail and latch nfets of 2/0.3 um. The sign-off run reads 3.39 mV over
its 40 samples, 3.27 mV over 160, and the pair carries 87 % of the
variance. The small tail keeps the pair's overdrive low, so the latch
nfets' mismatch reaches the input weakly.

The floating rails have 25 fF from each rail to ground, 0.5 fC of
common-mode switch injection, and one unit capacitor between them in the
offset bench (as at conversion step 1) or eight in the decision bench (as
at conversion step 8). These values are estimates until the core is
extracted. The rails' common mode is VMID, 0.9 V, at every supply.

The cold decision is mended at the pair, as R11 asks. Two MIM capacitors
of 1.5 x 1.5 um (about 6 fF with their wiring) join clk to each input, so
the rising clk lifts the rails that the pair's forming channels and falling
drains pull down. The comparator's figures, the decision at every
crossing of -40 to 125 C and 1.62 to 1.8 V, and its energy are in its
design note.
