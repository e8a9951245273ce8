=============
Design review
=============

1 Design
========

This table holds every finding raised against the plan of cuvbic. Each row gives
the failing case, its severity, the fix or the reason for none, and the test or
run that covers it. A row whose part is not built yet names its row of the
pending list ``signoff/pending`` instead (rows have the form
``unbuilt:KIND:NAME  reason``). A later change to the architecture gets the same
review by one fresh reviewer before it is built, and its findings are added here.

2 Findings of the plan review
=============================

The plan was put through an independent review before design work started, with
only the statement of work and the plan as input. The design review of the plan
gives each failing case from ngspice runs of the shipped npn13G2 card (Nx = 1,
hbt_typ, 27 C, gmin = 1e-15). Severity is high where the fault would fail CI or
corrupt the card, and medium where it would produce a false finding or a
fragile gate. Section numbers in the fix column refer to the architecture.

The findings and their cover are listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 7 8 33 30 22

   * - ID
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - DR-1
     - high
     - At VCE = 1.75 V weak avalanche takes the shipped IB through zero inside
       dc_forward (negative from VBE = 0.655 V to 0.815 V). A 0.1% change in
       AVC2 moves IB by 15% at 0.835 V, so a plain ratio on IB would fail on
       every landing.
     - IB is judged as a ratio only where it keeps at least half of IB0, its
       value at the same VBE with VCB = 0. The avalanche current IB0 - IB is
       its own figure (``iavl_worst_pct``) where it exceeds 10% of IB0
       (section 6). Case 3 of section 3 extends the ratio to negative IB.
     - Pending ``unbuilt:set:dc_forward``.
   * - DR-2
     - high
     - In the npn reverse Gummel the carried IBEIP and IBENP and the substrate
       transport current carry 95% of IB, so a fit on the bare IB counts them
       twice (reverse IB 72% high at 0.505 V). Rsub and RCX drop 99 mV at
       VSC = 0.80 V and bend ISP and NFP to 1.07e-18 and 1.39 (shipped 1e-20
       and 1.04).
     - Step 4 fits with ngspice in the loop on the whole card and fits the
       substrate transistor up to 0.55 V only. The substrate transistor is
       refit after step 10 has found Rsub (sections 4.2 and 4.4).
     - Pending ``unbuilt:step:reverse_gummel`` and
       ``unbuilt:refit:reverse_gummel``.
   * - DR-3
     - high
     - RE, high injection and 1.3 K of self-heating bend the forward Gummel
       over 0.40 V to 0.80 V. The direct fit gives IS 8.8% high and IBEN 1.7
       times high, and alone it moves IB by -5.1% at VBE = 0.935 V in
       playback.
     - The direct fit is reported as the method's value. The card takes a
       refit over the same window after step 7 (sections 4.2 and 4.4).
     - Pending ``unbuilt:step:forward_gummel`` and
       ``unbuilt:refit:forward_gummel``.
   * - DR-4
     - high
     - Over VCE 0.5 V to 1.5 V at constant IB, avalanche raises VBE, so RTH
       comes out 52% low at 1 uA, 93% low at 0.5 uA and negative at 0.3 uA.
       An RTH 7.5% low moves IB by 18% at VCE = 1.75 V.
     - The window is VCE 0.5 V to 1.0 V at IB of 4 uA and more, and points
       where IC rises are rejected. dVBE/dT is corrected for the change in
       self-heating, and RTH is refit after step 9 to within 3% (section 4.2).
     - Pending ``unbuilt:step:thermal`` and ``unbuilt:refit:thermal``.
   * - DR-5
     - medium
     - Compared at fixed VBE, fT takes on the DC error. A 4% IS error reads as
       -3.2% in fT at VCE = 1.2 V and IC = 62 uA, and attribution would then
       blame IS for fT.
     - fT is compared at matched IC. Each card's fT is interpolated against
       its own log IC on a VBE sweep in 5 mV steps (section 6).
     - Pending ``unbuilt:set:ac``.
   * - DR-6
     - medium
     - The shipped IKP is 0, which ngspice takes as no knee. IKP = 1 A matches
       it exactly while IKP = 1 nA moves reverse IB by 24%, so a fit on IKP
       never converges and an absolute bound on IKP is inverted.
     - The knee conductance 1/IKP is fit and compared, bounded at zero, and
       IKP = 0 is written at the bound (sections 4.2 and 6).
     - Pending ``unbuilt:step:reverse_gummel``.
   * - DR-7
     - high
     - Unbounded fits leave the model's range (GAMM = -1e-14 gives a NaN at
       VCE = 0.2 V). QCO (1e-18 to 1e-14) and HRCF (100 to 1e9) leave their
       step's data unchanged, so those fits are singular.
     - Positive parameters are fit in log form, and P and M are bounded. A
       trial that ngspice refuses is a rejected step with more damping. A
       parameter below the step's sensitivity floor keeps the shipped value
       and is reported as not determined (section 4.3).
     - * ``fit::lm::tests::survives_refused_trial`` (a trial that the residual
         refuses is rejected and the fit goes on)
       * ``fit::lm::tests::reports_ineffective_parameter`` (a parameter with
         no effect is reported as not determined)
       * ``fit::lm::tests::iteration_limit_is_not_convergence``
       * ``playback::tests::fit_goes_on_when_ngspice_refuses_a_trial`` (a fit
         of PE with ngspice in the loop meets trials that ngspice refuses,
         rejects them and converges to the shipped PE)
       * ``playback::tests::ngspice_error_names_deck_and_point`` (an ngspice
         error or a run with no data returns an error, never a value)
       * the step 1 fits, which use the log form and the bounds on P and M
       * pending ``unbuilt:step:epi_layer`` and ``unbuilt:step:hybrid_pi``
         for GAMM, QCO and HRCF
   * - DR-8
     - medium
     - At IC = 7.8 uA self-heating adds as much output conductance as the
       Early effect. VA then reads 118 V instead of 225 V, and step 2 would
       report VEF 48% low as a false finding.
     - Step 2 keeps IC below 50 nA (section 4.2).
     - Pending ``unbuilt:step:early_voltage``.
   * - DR-9
     - high
     - The step 8 estimate of 1.082 eV, set alone into the shipped card, moves
       IC by 6.5% at VBE = 0.935 V and VCE = 1.75 V, where the junction runs
       56 K above ambient.
     - The estimate is reported and unit-tested but never written to the card.
       Added step 13 fits EA to IC against ambient temperature at low current
       (sections 4.1 and 4.2).
     - Pending ``unbuilt:step:activation_energy`` and
       ``unbuilt:step:activation_fit``.
   * - DR-10
     - high
     - With ME = 0.12 the straight-line criterion barely determines the oxide
       term (any value from -0.21 fF to 0.8 fF fits Cbe within 0.013%). A CBEO
       near zero would leave the oxide_added fault nothing to move.
     - CBEO and CBCO come from a fit of the cut-off network, with the oxide
       capacitances outside every series resistance, to all four Y parameters
       from 0.1 GHz to 200 GHz. Moving 0.1 fF from CBEO into CJE changes the
       input conductance by 9.6%. The fault patch touches only the junction
       fit, and CI prints each fault's shift and margin (sections 4.2 and
       9.2).
     - * ``steps::junction_cap::tests::oxide_recovered_from_synthetic_me_012``
         (a known oxide term recovered from synthetic data with ME = 0.12)
       * the ``[[fault]]`` entry oxide_added in ``signoff/cuvbic.toml``
       * section 3 of the audit report, which gives CBEO from the frequency
         fit and the straight-line criterion's own estimate
   * - DR-11
     - high
     - The stage targets added up to 7 min on 2 cores against a stated total
       of 3 min. Every fault reran the whole audit with attribution. Above
       3 GB signoff drops large untracked files, so every fault rebuilds its
       dependencies and CI ends near 74 min.
     - The targets are restated for 2 cores. The measured curves are cached
       and attribution is its own command. The tree is kept under 3 GB, and
       phase times are recorded with ``taskset -c 0,1`` (section 11).
     - * the CI log of ``.ci/run``, which prints each phase's time and the
         size of the tree
       * ``doc/budgets.rst``, which records the phase times on 2 cores
   * - DR-12
     - medium
     - The emitter_doubled fault moves the delay by 2.4 ps to 2.7 ps against a
       bound of 2.0 ps to 2.05 ps, which is a thin margin. Refit errors tried
       at the same loads moved the delay by only 0.05 ps to 0.07 ps.
     - The bench stays driven through 1 kOhm sources, and the report states
       the margin (section 8).
     - Pending ``unbuilt:bench:buffer`` and ``unbuilt:fault:emitter_doubled``.

3 Cases from a second review of the plan
========================================

Three further cases were filed against the plan as an issue. They were found by
reading the plan, and nothing was simulated for them. Their figures are those of
the plan or small worked examples. Severity is graded as in section 2. A fault
that would stop being caught and an error above 5% that would pass are also
graded high, and a finding that would be lost is graded medium.

The cases, the rules adopted for them and their status are listed in the
following table.

.. list-table::
   :header-rows: 1
   :widths: 6 8 28 26 16 16

   * - Case
     - Severity
     - Failing case
     - Rule adopted
     - Status
     - Covered by
   * - 1
     - medium
     - A step of the method that goes wrong leaves no finding once its refit
       repairs the value. The step 3 direct fit gives IS 8.8% high and IBEN
       1.7 times high, and the refit after step 7 brings both within 5%. The
       EA estimate of 1.082 eV is only 2.5% from the shipped 1.056 eV, yet it
       moves IC by 6.5%.
     - A finding is also written when the method's direct value differs from
       the shipped value by more than 5% or its absolute bound, or when that
       value alone moves a playback figure by more than 1%. Such a finding is
       marked as repaired by the refit.
     - Not built yet. The rule belongs to the findings report and to steps 3,
       8 and 13.
     - Pending ``unbuilt:report:method_findings`` and
       ``unbuilt:step:forward_gummel``.
   * - 2
     - high
     - The refit of step 4 (substrate transistor) after step 10 repairs the
       planted current swap, so the fault gummel_ic_ie_swapped would no
       longer be caught once phase 6 is built.
     - A sign-off figure holds the direct Gummel result, played back before
       any refit, to a limit set from its error on the unpatched tree. The
       fault is caught by that figure.
     - Not built yet.
     - Pending ``unbuilt:step:reverse_gummel`` and
       ``unbuilt:fault:gummel_ic_ie_swapped``.
   * - 3
     - high
     - A negative base current can be more than 5% wrong and still pass. At
       VCE = 1.75 V the shipped IB is negative from VBE = 0.655 V to
       0.815 V. With IB0 = 1 nA and an avalanche current of 2 nA, IB is
       -1 nA, and 4.5% more avalanche gives -1.09 nA. IB is then 9% wrong
       while ``iavl_worst_pct`` reads 4.5.
     - IB is judged by the 5% ratio wherever abs(IB) is at least half of IB0,
       negative values included. The remaining points near zero are listed
       with their IB error, and their bound is put to the client as an open
       question.
     - Not built yet.
     - Pending ``unbuilt:set:dc_forward``.

4 Cases filed against the built tool
====================================

One further case was filed as an issue after step 1 was built. It concerns the
documents only, and is listed in the following table.

.. list-table::
   :header-rows: 1
   :widths: 6 47 47

   * - Case
     - Gap
     - Change
   * - 1
     - The refitted card holds TF at its 27 C value while the kit scales TF
       with temperature, and no document limited the card to 27 C.
     - The README and the card's header limit the card to its audit
       temperature.
