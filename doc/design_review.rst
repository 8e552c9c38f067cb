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
MiM leaves, and the tiler's refusal of routes over blocked leaves.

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
     - Loop bench, NVTCTRL top cell and quarter-Cm fault (not built yet).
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
     - Startup bench and start-up fault (not built yet).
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
     - Signoff in CI (built, sense cell only). The NVTCTRL runs in the
       budget are not built yet.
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
     - Loop bench and amp (not built yet).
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
     - Amp, loop bench and quarter-Cm fault (not built yet).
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
       resistor string's risers. ``nvt_cm`` passes LVS. The amplifier and
       its LVS are not built yet.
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
     - Loop bench and amp (not built yet).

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
       current from VDD, a dead generator still draws about 1.0 uA through
       the 1.2 MOhm divider. A ``.nodeset`` only sets the first guess, so
       the reference point can also be the zero-current state. Both
       start-up rows then pass with a dead generator.
     - The bench measures the current in one PTAT core branch (not the
       divider or the start-up branch) and prints no figure when it is
       below half the planned value of that branch at the corner.
     - Startup bench (not built yet). The rule is carried in the pending
       list's row for the startup bench.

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
       nvtctrl_sky130:spec:vtref_window. VTREF is 581.91 mV from
       ``nvt_vref`` (``doc/nvt_sense.md``, section 5).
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
       ``vtref_body_current`` holds it to 1 uA at every corner.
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
       bias laws, and VTREF is placed halfway between the edges of the
       empty window, inside the declared law's window.
     - ``make window``, and the ``vtref_window`` row at every corner.
     - Open: listed as nvtctrl_sky130:spec:vtref_window. The PTAT
       reference and the amplifier (not built yet) must be designed for
       both laws.
   * - W2
     - The VTREF divider's mismatch is larger than the amplifier's
       offset budget
     - Each 0.35 x 4.96 um xhigh_po unit has a mismatch sigma of 3.5 %,
       and sixty samples of ``nvt_vref`` give a VTREF sigma of 3.86 mV,
       which moves BN by about 15 mV per sigma.
     - Moderate
     - Found by a Monte Carlo run of the divider, not by a review. A
       sigma near 1 mV needs units about four times wider (about sixteen
       times the area).
     - Monte Carlo of ``nvt_vref`` (``doc/nvt_vref.md``, section 3).
     - Open, for the generator's offset and window budget.
