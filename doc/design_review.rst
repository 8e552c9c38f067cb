.. ------------------------------------------------------------------
   design_review.rst  Design review findings, fixes and their tests
   ------------------------------------------------------------------

=============
Design review
=============

1 Reviews
=========

The architecture of ILIBS and of its first block, NVTCTRL, went through
one design review before any design work. Three reviewers, each given only
the requirements and the plan, hunted one kind of failure across the whole
design: ordinary operation, operation at limits and mode changes, and the
budgets. A second review, made by reading the plan and the specification,
added the S-cases. Every fix below is part of the plan (ILIBS Architecture,
sections 5 to 8), and no requirement was eased.

The status column names the part that carries the test and says whether
that part is built in this release. Built parts are the sense cell
``nvt_sense`` on SKY130 with its layout from leaf cells and the tiler, the
guard-ring check ``checks/guard_ring.py``, the faults ``strap_open`` (caught
by LVS) and ``dnw_guard_deleted`` (caught by the guard-ring check),
signoff in CI, ``ilibs`` on SKY130 and SG13G2 (characterisation,
solver and proof, with the ``drop_slope_factor`` and ``flip_body_sign``
faults on each kit), the VTREF window study, the VTREF divider
``nvt_vref`` and the Miller capacitor ``nvt_cm`` with their xhigh_po and
MiM leaves, the tiler's refusal of routes over blocked leaves, and on
schematic the PTAT reference ``nvt_ptat``, the amplifier ``nvt_amp`` and
the top cell ``nvtctrl`` with their loop, PTAT, operating-point,
start-up and spread benches and the ``quarter_cm``, ``startup_removed``
and ``dead_running_point`` faults. The PTAT reference and the amplifier
are also drawn from the nfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt unit
leaves by the tiler, which joins their arrays on trunks, and pass DRC,
LVS and extraction, and the faults ``quarter_cm`` and ``startup_removed``
plant their change in both the schematic and the floorplan. The bandgap
reference ``nvt_bgr``, which gives VTREF, is built on schematic with its
hand-value bench and the ``bgr_startup_removed`` fault.

2 Findings of the first review
==============================

The findings of the first review are given in the following table.
R1 to R6 are serious and R7 to R12 are moderate.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 25 16 16

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R1
     - Phase-margin probe outside the loop
     - In the extracted top cell the amplifier output and the well strap
       were one net. A Tian probe in the wire to the 10 pF load then saw a
       loop gain of zero at every frequency and no crossing, so the margin
       row could never pass and the quarter-Cm fault could never fail it.
     - Serious
     - Separate pins BNDRV (amplifier output) and BN (well strap), joined
       by a 0 V source in every bench and by the probe in the loop bench.
     - Loop bench margin at all 11 corners, and the quarter-Cm fault.
     - Built on schematic: the loop bench ``loop.sp`` breaks the loop
       between BNDRV and BN of the ``nvtctrl`` schematic and gives a
       margin of 73.98° to 78.98° over the 11 corners in ``make loop``
       inside ``make test`` at commit c60df95, and the fault
       ``quarter_cm`` fails the phase-margin row on the schematic
       (``doc/nvtctrl_sky130.md``, section 4). The extracted runs wait for
       the top cell's layout.
   * - R2
     - Start-up row passed a circuit that never starts
     - At fs, -40 °C with a weak or missing start-up branch the PTAT core
       stays at zero current and BN at 0 V. The final value was read from
       the same transient, so the error was zero and the row passed.
     - Serious
     - The final value is the DC operating point of the running circuit,
       found with a ``.nodeset``. No figure is printed when that point
       draws less than half the planned core current (refined by S1).
       Both start-up runs share one deck.
     - Start-up fault, whose patch removes the start-up branch and must
       fail the zero-state start-up row.
     - Built on schematic: the startup bench ``startup.sp`` takes its
       final value from the operating point of the running circuit,
       found with a ``.nodeset``, and both runs share the deck. In the
       fault run of ``signoff run`` inside ``make test`` at commit
       c60df95 the fault ``startup_removed`` fails the zero-state row at
       10 of 11 corners: the core stays off through 100 us at nine,
       leakage starts it at 92 us at ff_hot, and at fs_hot BN is within
       2 % by 69 us (``doc/nvtctrl_sky130.md``, section 5). The extracted
       runs wait for the top cell's layout.
   * - R3
     - Body-effect sign reversed between characterisation and solver
     - The stored dVT/dVBS is negative for an NMOS and the solver added it
       times VSB. At 0.3 V of forward bias VT came out 81 mV high instead
       of 81 mV low, a 160 mV error in VGS. Every proof case had VSB = 0,
       and the PMOS forward range was reversed a second time.
     - Serious
     - Gamma is stored as a positive dVT/dVSB per polarity, ``ilibs size``
       takes a source-body voltage, and the proof list holds forward and
       reverse cases for every device.
     - Forward and reverse proof cases, and the ``flip_body_sign`` patch,
       which must fail the proof.
     - Built on SKY130: the tables store ``gamma_fwd`` and ``gamma_rev``
       as positive dVT/dVSB in each device's own sign, and
       ``tests/cases/proof_sky130.tcl`` holds 0.3 V forward and 0.4 V
       reverse cases for each device with a table. They pass within
       3.3 mV of VGS in ``ilibs prove sky130`` (``doc/ilibs.md``, section
       7). The ``flip_body_sign`` fault makes 12 cases miss, and signoff's
       faults check requires it. Built on SG13G2 the same way:
       ``tests/cases/proof_sg13g2.tcl`` passes within 1.4 mV of VGS in
       its forward and reverse cases, and the fault makes 9 of its 26
       cases miss.
   * - R4
     - CI could not end within 60 minutes on 2 cores
     - One SKY130 model load takes about 6 s. With every Monte Carlo yield
       row in CI the spread command alone needed (1 + 120) x 5 = 605
       loads, and the whole run about 125 CPU minutes (63 minutes on
       2 cores).
     - Serious
     - Yields at 1.2 V and 1.08 V move to ``nvtctrl_sky130_mc``, run by
       ``make mc`` before each release and at each review. The offset row
       keeps 60 samples in CI. The spread command loads each process
       corner once for both loop states, and the start-up cases share one
       deck. The budget is counted in runs (about 37 CPU minutes).
     - Measured CI time in every closing note.
     - Built on schematic: the spread command ``spread.tcl`` loads each
       process corner once for both loop states (five ngspice runs), and
       the two start-up runs share one deck. A SKY130 model load takes
       about 0.3 s on this machine (one ``ngspice -b`` of the PTAT
       bench), not 6 s, and ``.ci/run`` on a clean clone at commit
       3689998 took 11 minutes on 8 cores, 8 of them in the fault
       runs. The Monte Carlo configuration is not written yet.
   * - R5
     - SKY130 input-pair tail headroom 30 mV, not 0.1 V
     - At fs, -40 °C the lvt pair at W/L = 8 needs 0.47 V against a VTREF
       of about 0.50 V, leaving 1.5 UT. The tail passes 78 % of its
       current and its output conductance equals gm1, so the first stage
       loses its common-mode rejection. At 1.08 V the tail has no headroom.
     - Serious
     - Sense device at IC 2 to 3, which raises VTREF to about 0.62 V.
       Input pair at W/L near 64 (0.411 V at fs, -40 °C), leaving about
       0.2 V.
     - Loop bench prints the tail VDS at fs_cold and ss_cold, which must
       be 4 UT plus 20 mV or more. Slow-cold crossing at 1.08 V.
     - Built on schematic: the pair is W/L = 10 per side at L = 4 um,
       drawn as four units of W = 10 um, and the loop bench prints the
       tail VDS and its margin above 4 UT plus 20 mV, 30.1 mV at fs_cold
       and 40.0 mV at ss_cold (stretch row ``tail_headroom``, ``make
       loop`` inside ``make test`` at commit c60df95). The slow-cold
       crossing at 1.08 V is not run yet.
   * - R6
     - SG13G2 has no VTREF that keeps the loop linear, and an NMOS pair
       has no headroom
     - The uncompensated spread is 173 to 333 mV and forward bias corrects
       about 80 mV, so the VTREF window is empty by about 95 mV. Where
       BNDRV rails the probe finds no crossing. With VTREF near 0.2 V an
       NMOS pair's tail gets 17 mV at tt.
     - Serious
     - PMOS input pair on SG13G2. Release 3 opens with a study of the
       sense bias and of a body range below VSS (charge-pumped negative
       rail). Rows that no design can keep are recorded out of reach after
       three attempts.
     - Release-3 study, and the loop bench at every SG13G2 corner.
     - SG13G2 port (not built yet). Its starting figures are built: the
       sense bench ``blocks/nvtctrl_sg13g2/benches/sense_body*.sp``
       reproduces the spread (172.8 to 332.6 mV at 0.5 uA) and gives a
       correction at 0.6 V of forward bias of 93.1 mV (ss, -40 °C) to
       114.6 mV (sf, 80 °C) at 0.5 uA (``doc/ilibs.md``, section 4.3).
   * - R7
     - Pole-cancelling Miller resistor hid the quarter-Cm fault
     - With R = (CL + Cm)/(gm6 Cm), about 183 kOhm, the faulted margin is
       55.4° at tt and 57.1° hot. The fault is caught only cold, by 3°.
     - Moderate
     - No series resistor on SKY130. The plain design gives 71°, and 46°
       faulted at tt. The faulted margin is printed at every corner.
     - Quarter-Cm fault.
     - Built: Cm is four ``nvt_cm`` cells (4 pF) with no series
       resistor, and the fault ``quarter_cm`` leaves one of them in the
       schematic and in the floorplan of ``nvt_amp``. The row is judged on
       the top schematic until ``nvtctrl`` is drawn. In the fault run of ``signoff run`` inside ``make test`` at commit
       c60df95 the margin falls to 36.11° at ff_cold and to at most
       49.10° (ss_hot) elsewhere, under 55° at all 11 corners, and
       ``make test`` prints it at every corner.
   * - R8
     - Quarter-Cm fault may escape on SG13G2
     - The weaker body path (beta about 0.15) gives 78.7° nominal and
       57.2° faulted.
     - Moderate
     - The faulted margin is computed per kit from the extracted netlist.
       Where it stays at 55° or more the fault is a listed miss, and the
       loop is not retuned to catch it.
     - SG13G2 fault entry in release 3.
     - SG13G2 port (not built yet).
   * - R9
     - Metal3 risers would short into the MiM bottom plate
     - The bottom plate of ``cap_mim_m3_1`` is metal3 and capm.3 needs
       0.14 um of metal3 around capm, so a metal3 riser that crosses the
       Cm row merges with a plate net.
     - Moderate
     - MiM leaves block metal3 and metal4 and sit in an edge row or
       column. The tiler refuses a riser over a blocked leaf.
     - Tiler unit test on an amplifier-like pattern, and LVS of the
       amplifier.
     - Built: the MiM leaf declares metal3 and metal4 blocked, and the
       tiler refuses a bus, riser or tie on a blocked layer within 1.34 um
       (capm.11) of it, in either order of drawing. ``tests/unit/tiler.test``
       holds a riser over a MiM column (refused), a MiM column on the side
       away from the risers (accepted) and both sides of the 1.34 um
       limit, and ``tests/unit/tiler_string.test`` the same for the
       resistor string's risers. ``nvt_cm`` passes LVS. The amplifier
       ``nvt_amp`` places its four ``nvt_cm`` cells in an edge column right
       of the trunks that join its arrays, and no riser or trunk crosses
       it. Its OUT trunk reaches the metal3 bottom plates in metal3 and its
       O1 trunk the metal4 top plates through a via3. Magic counts a wire
       of the plate's own net that runs beside the cap as unrelated metal3
       (capm.11, 20 errors on the first drawing), so the tiler lets a
       route of the plate's net touch the plate and refuses it anywhere
       else within 1.34 um. ``tests/unit/tiler_join.test`` holds both
       sides of that limit, a foreign strap into the plate (refused) and
       the ties in metal3 and metal4. ``nvt_amp`` passes DRC and LVS (52
       devices and 6 ports) in ``signoff run`` inside ``make test`` at
       commit c60df95.
   * - R10
     - One Pelgrom coefficient cannot fit ``nfet_01v8``
     - The kit scales the mismatch of this device by 1.04 at W = L = 4 um
       and by 1.99 at 0.5 um. A coefficient fitted on large pairs predicts
       a 0.5 um pair about 40 % low, past the 30 % tolerance.
     - Moderate
     - A_VT and A_beta per device and channel length. Sizes outside the
       fitted range are refused.
     - Small ``nfet_01v8`` pair in the proof list.
     - Built on SKY130: the tables store A_VT and A_beta per length and
       per width from 0.42 to 64 um, ``ilibs size`` refuses a pair outside
       that range, and the W = L = 0.5 um ``nfet_01v8`` pair of the proof
       is predicted 5.2 % high (16.57 mV against 15.75 mV,
       ``doc/ilibs.md``, section 7).
   * - R11
     - KLayout fallback had no leaf cells to place
     - Without a Magic tech file the leaves, drawn as Magic paint scripts,
       cannot be built, and ``build/`` is never committed.
     - Moderate
     - The fallback places leaf GDS from ``build/leaf/KIT/`` and stops
       with a clear error when one is missing.
     - Test that builds the leaves with Magic, hides the tech file and
       compares the two placements by XOR.
     - KLayout fallback of the tiler (not built yet).
   * - R12
     - Offset budget was optimistic
     - The kit's mismatch cards give 7.7 mV um for the ``nfet_01v8_lvt``
       pair and 19.6 mV um for ``pfet_01v8_lvt``, so the planned 2.5 mV
       was about 3.0 mV.
     - Moderate
     - Input pair W L of 16 um^2 or more and mirror W L of 25 um^2 or
       more, for about 2.1 mV.
     - Offset row, 60 samples in CI.
     - Built on schematic: pair W L of 160 um^2 per side (four 10 um
       units) and mirror W L of 32 um^2 per side (two 4 um units), and
       the offset row gives a sigma of 1.54 mV over 60 samples at
       tt_room (``make loop`` inside ``make test`` at commit c60df95).
       The kit's cards give about 1.40 mV for the pair and mirror
       together (``doc/nvtctrl_sky130.md``, section 4).

3 Second review
===============

The case added by the second review is given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 16 36 27 16

   * - ID
     - Finding
     - Failing case
     - Fix
     - Status
   * - S1
     - The start-up bench's dead-circuit guard can be satisfied by the
       VTREF divider alone
     - The guard withholds the figure when the reference operating point
       draws less than half the planned core current (0.5 uA). Read as the
       current from VDD, a dead generator still draws about 0.87 uA through
       the 1.38 MOhm divider. A ``.nodeset`` only sets the first guess, so
       the reference point can also be the zero-current state. Both
       start-up rows then pass with a dead generator.
     - The bench measures the current in one PTAT core branch (not the
       divider or the start-up branch) and prints no figure when it is
       below half the planned value of that branch at the corner.
     - Built on schematic: the startup bench reads the core's branch
       current as V(NR) over a replica of the core's resistor and prints
       no figure below half of n UT ln 8 / R at the corner. The fault
       ``dead_running_point`` holds the core's gate at VSS in the bench's
       operating point, where the divider drew 0.76 to 1.04 uA in the
       fault run at commit 3689998. The bench prints its reason and no
       figure at all 11 corners in the fault run at commit c60df95
       (``doc/nvtctrl_sky130.md``, section 5).

4 Findings after the sense cell
===============================

The findings of the design review's study of the sense cell with its
planned PTAT bias, and the runs that now cover them, are given in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 25 16 16

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R13
     - VTREF at 0.62 V rails the loop at the fastest corner
     - At sf, 80 °C the sense VGS is 613 mV at BN = 0 and 590 mV at
       BN = 0.1 V, so with VTREF at 0.62 V the loop rails there and leaves
       a 30 mV error.
     - Serious
     - VTREF is placed by a window study: the range for which every
       corner's BN lies between the amplifier's lowest output (0.10 V)
       and 0.45 V.
     - Window study at the 11 corners, rerun when the sense cell or the
       PTAT sizing changes, and BN at every corner.
     - Built: ``make window`` (bench ``window.sp``, reduction
       ``blocks/nvtctrl/window.tcl`` with ``tests/unit/window.test``) in
       CI, and the design row ``vtref_window`` (bench ``balance.sp``) in
       every ``signoff run``. The run gives no window under the bias that
       ngspice simulates (W1), which is the listed miss
       nvtctrl_sky130:spec:vtref_window. VTREF is 568.52 mV from
       ``nvt_vref`` (18 of 38 units), placed by the closed loop on
       schematic (``doc/nvt_vref.md``, section 1), and the loop bench
       prints BN at every corner: 0.124 V (sf_hot) to 0.496 V (fs_cold)
       in ``make loop`` inside ``make test`` at commit c60df95.
   * - R14
     - Body current of the sense cell
     - Instances without junction geometry fall back to a fixed
       saturation current that does not scale with temperature, and the
       dummies inside the well had terminals on VSS and VS, so their
       junctions were forward biased with the well.
     - Moderate
     - Schematics carry the drawn junction geometry, every dummy in the
       well has all terminals on BN, and BN stays at or below 0.45 V.
     - Body current at every corner.
     - Built: every dummy of ``nvt_sense`` is on BN (end dummies on
       islands of their own), the schematic carries ad = as = 0.285 um^2
       and pd = ps = 2.57 um as extracted, and the window study prints
       the body current at every corner and law: 5.3 pA, 2.84 nA and
       124 nA at BN = 0.45 V and -40, 25 and 80 °C (tt). The design row
       ``vtref_body_current`` holds it to 1 uA at every corner. Every
       transistor of ``nvt_ptat``, ``nvt_amp`` and ``nvt_sense`` carries
       ad, as, pd and ps (``tests/unit/sizing.test``), and the loop bench
       prints the body current of the closed loop at every corner, at
       most 32.9 nA (fs_hot) in ``make loop`` inside ``make test`` at
       commit c60df95.
   * - W1
     - The kit resistor is flat over temperature in ngspice
     - ngspice does not apply tc1 and tc2 to a resistor whose value is an
       expression, which is how the kit models the xhigh_po body
       (google/skywater-pdk issue 169). The PTAT bias then rises only as
       T (0.98 to 1.48 uA at tt instead of 0.83 to 1.70 uA), and the
       window study finds no VTREF: the window is empty by 5.35 mV
       (fs_cold against sf_hot). With the declared coefficient it is
       575.70 to 588.87 mV.
     - Serious
     - Found by the window study, not by a review. The study runs both
       bias laws. VTREF was placed by the closed loop on schematic where
       the two hot ends had the same loop gain (55.55 and 55.83 dB at
       commit 2cf4f9e), and lies under the lower edge of both windows.
     - ``make window``, and the ``vtref_window`` row at every corner.
     - Open: listed as nvtctrl_sky130:spec:vtref_window. The PTAT
       reference on schematic rises 1.50 times from -40 to 80 °C under the
       simulated law. The loop has not been run under the declared law.
   * - W2
     - The VTREF divider's mismatch is larger than the amplifier's
       offset budget
     - Each 0.35 x 4.96 um xhigh_po unit has a mismatch sigma of 3.5 %,
       and sixty samples of ``nvt_vref`` give a VTREF sigma of 3.19 mV,
       which moves BN by about 12 mV per sigma.
     - Moderate
     - Found by a Monte Carlo run of the divider, not by a review. A
       sigma near 1 mV needs units about four times wider (about sixteen
       times the area).
     - Monte Carlo of ``nvt_vref`` (``doc/nvt_vref.md``, section 3).
     - Open, for the generator's offset and window budget.

5 Findings from the loop study
==============================

The loop study of the first review (Design review of the architecture,
section 5), run with kit transistors and ideal bias before the
generator's schematic was written, found three more cases. The runs that now cover them on the
``nvtctrl`` schematic are given in the following table.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 25 16 16

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R15
     - Lowest margin at fs, -40 °C
     - Slow NMOS and cold push BN up, where the sense device's body path
       gain is largest, and a 2 uA second stage left 60.7°.
     - Moderate
     - Second stage sized for about 65° at the worst corner on the
       schematic.
     - Loop bench at all 11 corners, schematic and extracted.
     - Built on schematic: with the PMOS second stage and Cm = 4 pF the
       margin is 73.98° to 78.98° in ``make loop`` inside ``make test``
       at commit c60df95, lowest at ff_cold (73.98°) and next at fs_cold
       (74.79°) and ff_hot (74.80°). The extracted runs wait for the top
       cell's layout.
   * - R16
     - Systematic offset of an NMOS second stage moves with the corner
     - The first stage absorbs the difference between the mirror diode
       and the NMOS output device's VGS, which leaves -0.7 to +6.1 mV of
       V(VS) - V(VTREF) across the corners.
     - Serious
     - Hold the systematic part within 1 mV at every corner.
     - V(VS) - V(VTREF) per corner in the loop bench, and the spread
       command.
     - Built on schematic: a PMOS common-source second stage of 24
       mirror units at the mirror's current density gives -0.040 to
       +0.035 mV over the 11 corners (stretch row
       ``systematic_offset``). Its gate capacitance on the first stage's
       output is paid for with Cm = 4 pF. Before commit e44d2b9 the
       stage was twelve 8 um units with the same gate area, and these
       gave 1.03 pF. The spread command gives a compensated spread of
       0.075 mV over the five process corners from -40 °C to 80 °C, all
       of it V(VS) - V(VTREF) following BN through the amplifier's
       finite gain, and a spread ratio of 0.00069. These figures are
       from ``make loop`` and ``make spread`` inside ``make test`` at
       commit c60df95 (``doc/nvtctrl_sky130.md``, sections 4 and 6).
   * - R17
     - Output device leaves saturation at the fastest hot corner
     - At sf, 80 °C BN settles at 87 mV and the DC loop gain falls from
       58.5 dB to 33 dB.
     - Moderate
     - The window's low end is set by the output device's saturation
       (about 0.12 V), and the DC loop gain is printed at every corner.
     - Window study and loop bench.
     - Built on schematic: at VTREF = 581.91 mV BN fell to 0.068 V at
       sf_hot and the loop gain to 39 dB, so VTREF moved to 568.52 mV.
       BN is now 0.124 V there, and the loop gain 55.76 dB (sf_hot) and
       54.57 dB (fs_hot, where the sense well's junction loads BN)
       against a target of 60 dB, in ``make loop`` inside ``make test``
       at commit c60df95. Listed with the window as
       nvtctrl_sky130:spec:vtref_window.

6 Findings at the schematic review
==================================

The generator's schematic was run outside its own benches at 1.08 V, with
the xhigh_po body's declared temperature law, at the crossings and with a
second margin method (Design review of the architecture, section 6).
Three of its findings are covered as given in the following table. The
figures are from ``make supply-study`` on the files of commit 63f663a
(``doc/nvtctrl_sky130.md``, section 12) unless the row names another run.

.. list-table::
   :header-rows: 1
   :widths: 5 14 30 8 25 16 16

   * - ID
     - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
     - Status
   * - R18
     - VTREF follows the supply, and at 1.08 V the well is forward-biased
       past 0.45 V at 9 of 11 corners
     - The divider gives 18/38 of VDD, 511.7 mV at 1.08 V, while the sense
       VGS does not move. BN settles at 0.35 V to 0.67 V, and at fs_hot
       the well draws about 8.9 uA.
     - Serious
     - A supply study sets the divider against a supply-independent
       reference in the closed loop at 1.2 V and 1.08 V under both
       resistor laws, and the option with fewer misses is taken, with its
       start-up, a start-up guard on VTREF and a fault that removes the
       reference's start-up.
     - The loop bench at 1.08 V at the 11 corners in CI, the supply
       study, and the fault ``bgr_startup_removed``.
     - Built on schematic: ``nvtctrl.spice`` takes the bandgap
       ``nvt_bgr``. At 1.08 V it keeps BN within 0.129 V to 0.430 V with
       margins of 68.6° or more at all 11 corners (``make loop`` at
       commit 688daf6). The divider misses 12
       corner rows at 1.08 V (15 under the declared law, where fs_hot
       draws 158 uA). The start-up bench refuses an operating point whose
       VTREF lies more than 50 mV from its plan, and the fault fails the
       zero-state row at 10 corners (93.4 % to 462 % at 100 us) and leaves
       no figure at fs_cold, in the fault run of ``signoff run`` inside
       ``make test`` of ``.ci/run`` at commit c177b81. The bandgap's sigma
       of 12.44 mV against the 3 mV target and its start-up times over the
       30 us target at ss_cold and sf_cold are listed in
       ``signoff/pending``.
   * - R19
     - The loop bench can report an unstable operating point, with a
       margin of 279°
     - At ss_cold and 1.08 V the ``.op`` converged to BN = 0.82 V, where
       the return ratio at 1 mHz is -7.3, and the margin read 279°.
     - Serious
     - The operating point is taken where a supply ramp settles, and a
       margin is given only for Re T > 0 at 1 mHz, one crossing and a
       phase in (-180°, 0°] there; otherwise the margin is 0 with the
       reason.
     - ``tests/unit/loop_margin.test`` (toy loops at 45.08° and 76.4°,
       the positive-feedback case, a loop that never crosses, garbled
       input), and the 1.08 V loop runs.
     - Built: ``loop_settle.cir`` and ``loop_margin.ctl``, shared by the
       loop and break benches. The settle now also holds VTREF and starts
       from every node at 0 V (uic). The divider's loop at 1.08 V under
       the declared law gives a margin of 0 at fs_hot, because its return
       ratio at 1 mHz is not positive there.
   * - R20
     - The xhigh_po body is flat over temperature in ngspice
     - The body is a voltage-dependent expression, which ngspice runs
       without the model's tc1 and tc2, so the PTAT current rises about
       1.5 times from -40 °C to 80 °C where silicon gives about 2.0.
     - Moderate
     - Every resistor-biased block is run once more with the declared law
       on a renamed copy of the kit's subcircuit, printed beside the
       simulated law, with the PTAT core's rise.
     - ``blocks/nvtctrl/study/declared.tcl`` with
       ``tests/unit/declared.test``, and the supply study.
     - Built: ``make declared`` writes the copies to
       ``build/study/declared`` for ``signoff sim -D cells=...``. The
       PTAT core rises 2.031 times under the declared law against 1.504
       under the simulated law, at tt. With the bandgap the loop at 1.2 V
       keeps margins of 68.1° or more, BN 0.168 V to 0.432 V and at most
       10.42 uA of supply under the declared law. The window study's
       declared-law column stays as before.
   * - R21
     - Bandgap start-up let go in its low-current state
     - sf_cold with mismatch: 19 of 60 samples off at 100 us
     - Serious
     - A comparator holds PG down until VTREF passes 13/21 of A
     - Rows ``startup_ramp_mc``, ``startup_supply_mc``
     - Built on schematic
