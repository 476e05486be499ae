Design review
=============

The plan of FLOZ went through a design review before any design work, and a second reading of the plan
and the specification added four cases later. This table keeps every finding with its severity, what
the project did about it and the test or run that covers it. "Not built yet" means that the part the
finding concerns does not exist yet, and the finding is carried by the reason of its row in
``signoff/pending``.

Findings of the design review
-----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - R1
     - high
     - At ss and -40 C the decision and the XSPICE gate and bridge delays reach OUTP after a capture at
       the next slot 0, so the capture flip-flop takes the previous decision.
     - Capture at the slot-1 edge of the next period, and print ``bad_decisions`` from the tran bench.
     - ``benches/tran.sp`` with ``benches/phasegen.sp``. The capture comes 12.5 ns after the strobe,
       against a slowest decision of 1.01 ns (ss, 125 C), and ``bad_decisions`` is zero at every point
       of the ``delay`` and ``delay_5v`` rows. The row ``cycle_decisions`` holds it.
   * - R2
     - high
     - The output of the g+ half (om) was routed to OUTP, so OUTP fell for INP above INN.
     - The convention is fixed. op rises with g+ and with INP, and OUTP is high exactly when INP minus
       INN is above the trip point. In ``floz_preamp`` the g+ input drives the om drain, so op rises
       with GP.
     - For the preamplifier, the ``preamp_gain_strobe`` row of ``signoff/azcomp.toml`` (a positive
       1 mV step on a+ must raise op above om by at least 40 mV x V/V). For the comparator,
       ``bad_decisions`` of ``benches/tran.sp`` compares each captured OUTP with the sign of INP minus
       INN at every corner, and ``delay_ns`` is withheld unless it is zero.
   * - R3
     - medium
     - The behavioural model compared volts with millivolts and held a constant delay near the trip
       point.
     - The model converts to mV, and its test holds the delay only at 1 mV overdrive.
     - Not built yet, pending ``floz:view:verilog`` and ``floz:view:model_test``.
   * - R4
     - high
     - The run time was budgeted against 120 minutes while CI must end within 60.
     - Budget of 45 minutes on 2 cores, models loaded through the section's includes.
     - The run time that ``make test`` prints at its end, and the figures in the run-time section of
       ``doc/design.rst``.
   * - R5
     - high
     - ``floz size`` wrote into ``cells/``, so the rebuilt comparison compared a folder with itself.
     - ``floz size`` writes ``build/cells/``, ``make cells`` copies to ``cells/``, and a ``[[rebuilt]]``
       entry compares the two. The generated header names the spec file but no date or folder.
     - The ``[[rebuilt]]`` item of ``signoff/azcomp.toml``, after ``floz size`` in every test run, and
       the ``writes-both`` and ``same-twice`` cases of ``tests/tcl/size.test``.
   * - R6
     - high
     - A large thick-oxide input pair gives alpha = Caz/(Caz + Cin) of about 0.28, and noise and gain
       at strobe miss.
     - ``floz size`` lowers the pair's gm/ID, and then raises Caz, until alpha is at least 0.7, with Cin
       from the table's cgg and the Miller part of cgd. It gives alpha 0.84 at Caz 1 pF for the pair at
       L 0.5 um and gm/ID 17 (``doc/design.rst``, "Sizing").
     - ``floz check``, which holds Cin and alpha to the simulated operating point. The noise row of
       ``benches/noise.sp`` on the schematic, and its second simulation with resistive switches in
       ``tests/py/test_noise_switches.py``.
   * - R7
     - high
     - A halved tail slows the decision by only about 0.1 ns, so the delay row would not catch the
       planted fault.
     - Each fault gets a hand estimate before it is claimed, an uncaught fault stays listed as a miss,
       and the design is not slowed to catch it.
     - The ``tail_half`` entry in ``signoff/azcomp.toml``, a listed miss under
       ``azcomp:faults:tail_half``. We estimated at most 35 ps (G2 below) and measured -24 to +17 ps.
       The entry ``tail_half_ugf`` plants the same patch against ``preamp_ugf``.
   * - R8
     - high
     - At 100 mV of input the input capacitors draw Cs times the input step every cycle, so kickback
       is 17 to 26 mV.
     - The binding row is at 1 mV from the trip point, and the large-input figure is the stretch row
       ``kickback_large``.
     - ``benches/kick.sp`` at every corner, both signs. The schematic misses the row by far (H1 below),
       pending ``azcomp:spec:kickback`` and ``azcomp:spec:kickback/schematic``.
   * - R9
     - medium
     - A one-point probit is biased by a systematic offset and needs hundreds of decisions.
     - The noise row is the rms of a trnoise source sized by .noise, held to .noise by
       ``noise_static``.
     - ``benches/noise.sp`` at every corner (rows ``noise`` and ``noise_static``, on the schematic while
       floz_azcomp has no layout). The clocked probit is not built.
   * - R10
     - medium
     - 3.3 V phases at a 5 V supply leave the input inverters' pfets on.
     - The phases swing VDD at every supply. ``floz_clkbuf`` runs from VDD and its first stages take
       the pins directly.
     - The ``clkbuf`` bench at 3.3 V, and the stretch rows ``delay_5v``, ``current_5v`` and
       ``nonoverlap_5v`` of ``benches/tran.sp``, whose generator drives the pins at VDD.
   * - R11
     - high
     - The kit's mismatch for these devices has no Vth slope, so Pelgrom sizing underestimates the
       latch offset.
     - The premise does not hold for the kit on this machine, see E2 below. The mismatch tables are built
       from 40 matched pairs per device, L and gm/ID as planned, and the latch is sized from them, its
       cross-coupled pair included (F2 below).
     - The mismatch cross-check of ``tests/py/test_tables.py``, the ``latch_offset`` row (sigma of 40
       samples) and the latch sigma of ``floz check``.
   * - R12
     - medium
     - A prediction made from the ss table stays within 25 % of simulation, so the planted fault
       passes the figure check.
     - ``floz check`` also compares VGS and gm of each device with bands of three times the accuracy
       that the tt tables reach, and holds the tables to that accuracy at the simulated voltages. The
       figures did stay within 25 % under the fault (the DC gain moved most, by 17.5 %), and the device
       bands caught it.
     - The ``ss_table`` fault of ``signoff/azcomp.toml``, caught in every signoff run
       (``doc/design.rst``, "The prediction check").

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - C2
     - high
     - A full-range input drives g+ about 1.3 V below VSS in compare. The feedback switch's junction
       conducts, and the next auto-zero starts about 0.6 V off, so a following -1 mV input can read
       high.
     - The switch cell must keep g+ and g- inside the rails (a clamp, or a reset to the CM reference
       early in PHI_AZ), and the tran bench must follow a full-scale input of each sign with the
       opposite 1 mV. We built a gate between g+ and g- that a pulse at the start of PHI_AZ closes, so
       that the auto-zero starts with no difference. A reset to the preamplifier's VCM left a larger
       residual, because that node cannot take the charge back quickly. g+ and g- still leave the
       rails, and the common mode after a full-scale cycle is not back by the end of PHI_AZ at 125 C.
     - ``benches/tran.sp`` follows each full-scale input with the opposite 1 mV (rows ``g_high``,
       ``g_low``, ``az_recovery`` and ``cycle_decisions``, on the schematic). Their misses are listed
       in the pending rows ``floz:cell:floz_switches`` and ``floz:cell:floz_azcomp``.
   * - C3
     - medium
     - The block only buffers its phases, so the non-overlap gaps must arrive at its pins, and nothing
       tells a user the gaps or the PHI_AZ-before-PHI_AZD order.
     - The port table and the datasheet must state the least gaps and the edge order at the pins, and
       the benches must run at those least gaps.
     - The port table of ``doc/design.rst`` states the least gaps (0.5 ns from PHI_AZ to PHI_AZD,
       1.0 ns between PHI_AZD and PHI_SMP at both ends) and the edge order, and ``benches/phasegen.sp``
       runs at exactly those gaps. The ``nonoverlap`` row holds the gates to 0.5 ns at 15 points (least
       0.607 ns) and ``az_order`` the order. The datasheet is not written yet, pending
       ``floz:view:datasheet``.
   * - C4
     - medium
     - A decision that flips back after the delay measurement is counted in ``bad_decisions`` but fails
       no row.
     - The tran bench must print no ``delay_ns`` unless ``bad_decisions`` is present and zero, at every
       corner and temperature of the delay row.
     - ``benches/tran.sp`` prints ``delay_ns`` only inside ``if bad_decisions eq 0``. Its stand-in
       test turns a decision back after the delay and before the capture, and expects
       ``bad_decisions`` above zero and no ``delay_ns``.

Case C1 of the second reading said that ``reset`` in an ngspice trip-point search draws new mismatch at
every step. It did not hold here. With the models loaded as signoff loads them, ngspice 45 gave the same
drain current of a mismatched ``nfet_g5v0d10v5`` before and after ``alterparam`` and ``reset``, and a
different one for another seed. ``tests/py/test_mismatch_reset.py`` runs that probe in every test run,
so a change of ngspice's behaviour fails the tests. ``benches/offset.sp`` now alters the input source
and never re-reads the netlist, and it still prints XMI1's threshold at its first and last steps and
withholds the figure if they differ. ``tests/py/test_offset_bench.py`` re-reads the netlist at every
step in a copy whose stand-in ties XMI1's threshold to the step, and expects the figure withheld.

Findings of the engine work
---------------------------

These came from probes and test runs while the sizing engine was built. Each has its case in the
tests or a rule in a pending reason.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - E1
     - high
     - ngspice's operating-point ``cgg`` and ``cgd`` of these devices leave out the overlap
       capacitances. In the capacitance check of ``tests/py/test_tables.py`` (nfet, L 0.5 um, VGS
       1.2 V, VDS 1.65 V) the AC gate current gives 1.450 fF/um and ``cgg`` alone 0.835 fF/um, and the
       hand calculation's Cin of 71 fF, taken from ``cgg``, was about half the real one (164 fF for the
       generated pair in ``floz check``).
     - The tables add ``cgso`` and ``cgdo`` to the capacitances, and ``floz check`` does the same for
       the simulated Cin.
     - The capacitance check against an AC gate current in ``tests/py/test_tables.py``, and the
       ``cin_ff`` figure of ``floz check``.
   * - E2
     - high
     - The kit on this machine draws the mismatch of these devices in ``delvto`` only, as
       ``sw_mm_vth0`` over sqrt(l w mult), with 8.2 mV um for the nfet and 12 mV um for the pfet
       (``models_global.spice``). In the nfet table of commit 4e786cc the sigma of a pair moves by less
       than 1 % over gm/ID 6 to 17 at each length. A ``m=4`` instance draws one sample for all four
       copies. Forty diode pairs at 10 uA and seed 7 gave 7.68 mV for w 4 m 4, as for w 4 alone
       (7.71 mV), against 3.85 mV for w 16 and 3.86 mV for w 4 mult 4, so a Monte Carlo run would show
       twice the physical offset of the input pair.
     - The mismatch tables scale with 1/sqrt(L W M). Only the preamplifier's input pair and its dummies
       are written with m=4, and auto-zero removes that pair's offset, so the schematic overstates a
       part that does not reach the residual offset. A probe with the pair split into four instances is
       under H3. The extracted top will carry each finger as its own device.
     - ``tests/py/test_mismatch_multiplier.py`` repeats the probe in every test run. The reason of
       ``azcomp:spec:offset`` names the overstated pair.
   * - E3
     - medium
     - signoff starts ngspice with its own start-up file (``ngbehavior=hsa``, ``ng_nomodcheck``,
       ``norefvalue``, ``numdgt=10``). On commit 25f796b, ``signoff sim signoff/azcomp.toml preamp_loop
       --schematic --corner tt`` read 298.3 uA of supply current at 27 C, and its own deck run by
       ngspice without that file read 302.2 uA, 1.3 % more.
     - floz and the Python checks write the same start-up lines into every run folder, and the tables'
       headers name them, so a change rebuilds the tables.
     - ``tests/tcl/ngspice.test`` and every run of ``floz check``.
   * - E4
     - high
     - The first table build of this work, never committed, interpolated linearly on a VSB grid of
       0.5 V. At the input pair's bias (L 0.5 um, VDS 0.37 V, VSB 0.8 V, VGS 1.0 V) it gave
       0.89 uA/um where a direct ngspice operating point gives 0.65 uA/um, and the sizing run on it
       made the pair twice as wide as needed.
     - The tables interpolate id, gm, gds and gmbs in their logarithm, on a VSB grid of 0.25 V.
     - The accuracy cases of ``tests/py/test_tables.py`` and the table column of ``floz check``.
   * - E5
     - high
     - The per-micron current of these devices depends on the finger width. Direct operating points
       at the bias of gm/ID 15, run while the width table was designed, gave +97 to +112 % for a
       1.5 um pfet against the 10 um reference width, and -8 to +3 % for the nfet from 1.5 to 21 um.
     - A width table per device and corner corrects each lookup for the finger width (1 to 30 um).
     - The width cross-check and accuracy cases of ``tests/py/test_tables.py``. One case, the pfet
       bias diode at L 2 um and W 1.1 um, is 11 mV off and stays in the tests as a listed miss.

Findings of the cell work
-------------------------

These came from the cell benches while the other cells were sized.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - F1
     - high
     - The first latch drove its NAND SR latch from LN and LP directly. In the six-cycle bench it kept
       its previous decision at 79 mV of input, because the NAND input loads its node by the Miller
       charge of the NAND's last state.
     - Two inverters buffer each of LN and LP, and load them equally whatever the SR latch holds.
     - The ``cycle_decisions`` row and the ``latch_offset`` row, whose mean would show a preference.
   * - F2
     - high
     - The first latch had cross-coupled devices of 1 um, sized for the time constant alone. Forty
       samples gave an offset sigma of 13.6 mV against the 9.1 mV that the budget allowed then, and
       gate shifts of one device at a time showed that the cross-coupled nmos gave 9.7 mV of it.
     - ``floz size`` sizes the cross-coupled nmos for four tenths of the latch's variance, with a
       sensitivity taken from the same bench.
     - The ``latch_offset`` row and the latch sigma of ``floz check``.
   * - F3
     - medium
     - A probe of the common-mode loop, opened at the load gates with one voltage injection, gave about
       90 degrees of phase margin. With both injections the loop has 63 degrees at tt and 27 C, and a
       step of the CM reference overshot by 9.3 % on the schematic and 12.7 % on the extracted
       netlist, more than the 10 % that matches the differential loop's 60 degrees.
     - The CMFB pairs run at gm/ID 8 instead of 13, which lowers the loop's crossing. The overshoot is
       3.6 % on the schematic and at most 6.7 % on the extracted netlist.
     - The ``preamp_cm_step`` row, on the extracted netlist at 15 points.
   * - F4
     - low
     - RESET_B was made from RESET through one more inverter and lagged it by 112 ps.
     - Both leave the NAND through two stages, as the phases do (61 ps).
     - The ``reset_skew`` row.
   * - F5
     - medium
     - signoff fails every row of a cell that has no layout yet, and the locked pending list takes no new
       row, so a row of an undrawn cell could neither stand nor be listed as pending.
     - The cells' rows are stretch rows until the cells are drawn, measured and printed at every point.
       The ``floz:cell`` pending rows name those that are not met.
     - The ``floz:cell`` rows of ``signoff/pending``.
   * - F6
     - low
     - The drain junction measured as a difference of AD and PD leaves out the gate-edge sidewall,
       which the model counts inside PD. It is about 31 % of the pfet's junction at 1.65 V.
     - The junction table keeps the gate edge in its own column, and the latch's prediction adds both.
     - The latch time constant of ``floz check``.

Findings of the tran work
-------------------------

These came from ``benches/tran.sp`` and the planted faults while the phase generator was built.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - G1
     - medium
     - The first generator delayed PHI_AZD by its gap on both edges. The auto-zero after a full-scale
       compare then began with a+ and a- floating for 0.5 ns while RESET equalized g+ and g-, and the
       residual of ``az_recovery`` rose from 124 uV to 302 uV at tt and 125 C (two ``signoff sim``
       probes of the tran bench outside CI).
     - PHI_AZD rises one gate after PHI_AZ and keeps its gap only on the falling edge.
     - The ``az_recovery`` row.
   * - G2
     - low
     - The halved preamplifier tail (``tail_half``). By hand, gm of the input pair falls by between
       1/sqrt(2) and 1/2, so the signal at the latch falls as much and regeneration takes
       tau ln(sqrt(2)) to tau ln(2) longer. With tau of 51 ps at tt and 27 C and 68 ps at ss and 125 C,
       that is 18 to 47 ps against a delay row with 5 ns of margin, so the row cannot catch it.
       ``signoff sim`` of ``preamp_step`` and ``preamp_loop`` on a patched copy, outside CI, gave a
       gain at strobe of 59.5 against 97.2 at tt and 27 C. In a faults run of signoff outside CI the
       delay on the schematic moved by -24 to +17 ps over the 15 points, less than the estimate. We
       take it that at 60 to 80 mV the latch's delay is mostly its fixed part, but neither that nor
       the sign of the change was checked.
     - None to the design, which is not slowed to catch a fault. The patch also takes the auto-zero
       loop's unity-gain frequency to 89.5 MHz at sf and 125 C on the schematic, against 101 MHz, and
       the preamplifier's headroom to 0.076 V at fs and -40 C, against 0.1 V.
     - ``tail_half`` against ``spec:delay``, a listed miss under ``azcomp:faults:tail_half``, and
       ``tail_half_ugf`` against ``spec:preamp_ugf`` with the layout rebuilt from the patched netlist,
       which the faults check of the CI run on commit 155a0d2 caught at 87.4 MHz (sf, 125 C,
       extracted, 5 of 15 points below 101 MHz).
   * - G3
     - medium
     - The generator's strobe comes 4.65 ns after PHI_SMP at the pins, while ``preamp_gain_strobe``
       and the latch's sizing take the gain 6.25 ns into compare. At sf and 125 C the schematic gives
       55.1 in the comparator against 62.8 in ``preamp_step``. If the extracted preamplifier loses the
       same 12 %, the latch's offset at the input is about 17 % above its share.
     - None. ``benches/offset.sp`` measures the whole offset through the generator's own timing, and the
       rows hold on the schematic with wide margin (``doc/design.rst``, "Residual offset").
     - The ``gain_to_latch`` figure of ``benches/tran.sp``, and the offset rows on the schematic.
   * - G4
     - low
     - The planted non-overlap fault (``no_nonoverlap``) leaves two gate delays of 0.1 ns between the
       fall of PHI_AZD and the rise of PHI_SMP at the pins. By hand the buffers take 0.25 to 0.39 ns
       of a gap at the gates by the 10 and 90 % rule (1.0 ns at the pins gave 0.61 to 0.75 ns), so the
       gap becomes -0.19 to -0.05 ns, an overlap at every point.
     - None needed. The faults check of the CI run on commit 155a0d2 measured -0.213 to -0.045 ns.
     - ``no_nonoverlap`` against ``spec:nonoverlap``, caught on the schematic item at 15 points.

Findings of the offset, noise and kick work
-------------------------------------------

These came from the three new benches and the planted fault ``az_cap_tenth``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - H1
     - high
     - The kick at 1 mV from the trip point is 20.9 to 92.1 mV against 5 mV, on INN. The two input
       gates that PHI_AZD opens on INN release their channel charge (about 35 fC by hand, +24 to +34 mV
       on the 1 pF pin at tt, 27 C), and at the start of auto-zero g+ and g- follow the preamplifier's
       outputs, which the firing latch has pulled down in common mode, so both capacitors draw that
       charge from INN (-37 mV). The first-cut budget counted 2 fC of switch charge.
     - None in this change. Both causes must be cut by about ten times: smaller input gates or
       half-size dummies that absorb their charge, and a latch whose kick does not reach the
       preamplifier's outputs or an output common mode that recovers before auto-zero. A probe
       outside CI with equal nfet and pfet widths in every gate gave 25.5 mV at tt, 27 C and 33.7 mV
       at fs, -40 C (``doc/design.rst``, "Kickback").
     - ``benches/kick.sp``, pending ``azcomp:spec:kickback/schematic`` with its figures.
   * - H2
     - medium
     - The planted fault ``az_cap_tenth`` cuts each Caz to 0.100 pF. By hand the gate keeps about
       0.2 pF (alpha 0.833 at 1 pF), so alpha falls to about 0.33. The latch's part of the sigma grows
       from 98 to about 245 uV and the injection part tenfold, from 161 uV to 1.6 mV, so the sigma
       becomes about 1.6 mV and abs(mean) + 3 sigma about 4.9 mV against 3 mV.
     - None needed. The faults check of the CI run on commit cae1960 caught it on the schematic item
       of offset_typical at 5.46 mV (mean -0.73 mV, sigma 1.58 mV) at tt, 27 C.
     - ``az_cap_tenth`` against ``spec:offset_typical``, caught on its schematic item.
   * - H3
     - low
     - The preamplifier's input pair is written m=4, which draws one mismatch sample for four fingers
       (E2), so the schematic's offset sample overstates that pair. Auto-zero stores its offset, and
       by hand only its offset over the loop gain of 431 (about 10 uV) is left.
     - None to the cell. The pending reason of ``azcomp:spec:offset`` names it.
     - A ``signoff sim`` probe outside CI at tt, 27 C with the pair and its dummies split into four
       instances of m=1 each read a sigma of 0.177 mV and abs(mean) + 3 sigma of 0.569 mV, against
       0.165 mV and 0.511 mV with m=4. The samples draw differently, and 40 samples spread a sigma by
       about 11 %, so the two agree.
   * - H4
     - medium
     - The first noise bench took the compare part from the density referred to INP, through the
       input gates' RC as well. Above that pole the density rises as f^2 while sinc^2 falls as 1/f^2,
       so the figure grew with the analysis' upper frequency (72.2, 74.6 and 79.8 uV at 1, 10 and
       100 GHz at tt, 27 C). The bias elements that name inner nets also made a new node when the cell
       lacked that net, and figures were still printed.
     - The density is referred to the gates through the preamplifier's gain and then through alpha
       (68.6 uV, flat with the upper frequency), on a grid of 200 points a decade. An AC run checks that
       the gates and outputs respond as they must before any figure is printed.
     - ``tests/py/test_noise_bench.py``, whose stand-in holds each part to a closed form and removes a
       gate or output net in turn.

Findings of the Verilog phase generator work
--------------------------------------------

These came from ``digital/phasegen.v`` through ``d_cosim``, its Icarus bench and the planted fault
``no_nonoverlap_verilog``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - V1
     - medium
     - ``d_cosim`` delays each output by its ``delay`` parameter, 1 ns unless set, and ``adc_bridge``
       delays by 1 ns unless set. With both defaults each edge of the Verilog generator came 1.998 ns
       after the XSPICE one, the 2 ns that the plan's probe saw.
     - ``benches/phasegen_cosim.sp`` sets the clock's bridge and ``d_cosim`` to 1 ps, the least that
       ``d_cosim`` takes, and OUTP's bridge to one gate as in the XSPICE generator.
     - ``tests/py/test_phasegen_cosim.py``, which holds every pin edge of two periods to the XSPICE
       generator within 20 ps.
   * - V2
     - low
     - At the operating point the outputs of ``d_cosim`` are logic 0, whatever the Verilog's initial
       states, so the cosim bench starts with every switch open and PHI_AZ rises at 0.15 ns. The SR
       latch is undecided at both operating points (OUTP = OUTN = 1.219 V at tt and 27 C) and resolves
       in slot 0 to whichever side the start favours, so the capture of period 0, before any strobe,
       read 1 with the XSPICE generator and 0 with the Verilog one.
     - None to the design. The edge comparison takes the pin edges of periods 1 and 2 and the capture
       edges after 50 ns, which carry the decisions of periods 1 and 2. The decisions from period 0 on
       are compared in the bench's ``bad_decisions``.
     - ``tests/py/test_phasegen_cosim.py`` and the row ``bad_decisions_cosim``.
   * - V3
     - medium
     - ngspice's ``vlnggen`` script exits 0 when Verilator stops on an error, so a broken Verilog file
       left no library and a passing build.
     - ``make cosim`` removes the old library first and fails when none is left.
     - ``tests/py/test_phasegen_cosim.py`` on a cut copy and on a missing file.
   * - V4
     - medium
     - The shim that ngspice 45 installs for ``vlnggen`` (its ``verilator_shim.cpp``) keeps the
       ``VerilatedContext`` in a local ``std::unique_ptr`` of ``Cosim_setup``, which frees it on return
       while the model goes on using it. Valgrind on a 30 ns run of the generator alone reported 45
       reads and writes into the freed block of 624 bytes. The runs here were repeatable and their
       edges agree with the XSPICE generator's.
     - None here. The shim is a file of the installed ngspice, which the project neither copies nor
       patches.
     - Only indirectly, by the edge comparison and ``bad_decisions_cosim``, which a run gone wrong
       would fail.
   * - V5
     - low
     - The planted fault ``no_nonoverlap_verilog`` leaves two gate delays of 0.1 ns between the fall
       of PHI_AZD and the rise of PHI_SMP at the pins, as ``no_nonoverlap`` does in the XSPICE
       generator (G4). By hand the gap at the gates becomes -0.19 to -0.05 ns, an overlap at every
       point, and the Icarus bench reads 200 ps against the least 1000 ps in each of its five periods.
     - None needed. The faults check of the CI run on commit 24fc7dd caught ``no_nonoverlap_verilog``
       on the schematic item of ``nonoverlap_cosim`` at -0.213 to -0.046 ns over the 15 points (the
       XSPICE fault in the same run read -0.213 to -0.045 ns), and ``no_nonoverlap_icarus`` with 5 of
       155 checks failed, each gap at 200 ps.
     - ``no_nonoverlap_verilog`` against ``spec:nonoverlap_cosim``, and ``no_nonoverlap_icarus``, whose
       command ``make icarus`` must print "below its least value".

Findings of the layout work
---------------------------

These came from the layout library and the layouts of ``floz_latch``, ``floz_switches`` and
``floz_clkbuf``, their extraction and the planted fault ``latch_short``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - L1
     - high
     - The first extracted latch, with STROBE, TAIL and the supplies routed freely, decided the same
       way at +60 and -60 mV. With STROBE symmetric it read 43.8 mV at tt and 27 C, and LN carried
       2.2 fF more to VDD than LP. Scaling that capacitance down alone gave 15.1 mV.
     - STROBE, TAIL, VDD and VSS are routed as their own images and every other net of the latch in
       a mirrored pair, so that each node and its partner see the same wiring.
     - ``latch_offset_mv`` of ``benches/latch.sp`` at each point. The row ``latch_offset`` holds only
       the sigma of 40 samples, so the mean is watched by no row of the latch, and the top's offset
       rows will see it once the top is extracted.
   * - L2
     - medium
     - Two nets that are images of each other and both cross the axis cannot be routed as exact
       images, because their trunks would meet on the axis. Every interdigitated pair of the latch
       and the g+ and g- nets of the switches are such nets.
     - Their drops are exact images and their trunks run one or two tracks apart at equal lengths
       (``pair`` jobs with shifts). The neighbours of the two trunks still differ.
     - The extracted capacitances in doc/design.rst, "Layout of the latch, the switches and the
       phase buffers".
   * - L3
     - medium
     - A port label drawn over a whole strap can come out of the GDS moved east but not north, off
       its metal, when Magic trims it to a piece of the strap between vias. One trial layout of the
       buffers then failed LVS on an open AZD_B.
     - The new cells label each port on a small box at the left end of its first strap
       (``port_places``). The preamplifier keeps its labels, so that its GDS is unchanged.
     - LVS of every cell, which passes.
   * - L4
     - medium
     - ``benches/latch.sp`` read the threshold shift of XMI1 by name, which the extracted netlist
       does not have, so every extracted run stopped on an ngspice error. ``benches/offset.sp`` reads
       the same shift inside ``floz_azcomp`` and will stop the same way once the top is extracted.
     - The latch bench compares LN - LP 100 ps into a decision at zero input before and after its
       search. ``benches/offset.sp`` is left for the layout of the top.
     - ``tests/py/test_latch_bench.py``, whose stand-in moves its offset between the two runs at zero
       input by 1 mV and by 1 uV and must see the offset withheld.
   * - L5
     - medium
     - The RC netlists are slow to simulate. One latch run took 76 s against 12 s on the C-only
       netlist, and one run of the switch bench 139 s.
     - The latch is extracted with ``parasitics = "c"``, whose figures were within 5 % of the RC
       ones at tt and 27 C. The switch bench sweeps in coarser steps, which moved the worst
       on-resistance by 0.04 %, and keeps the resistance, which adds about 76 Ohm to each gate.
     - The run times in doc/design.rst, "Run time".
   * - L6
     - high
     - After extraction the buffers miss ``clkbuf_edge``, ``clkbuf_current`` and ``reset_skew``. The
       latch's STROBE carries 26 fF of wiring and each phase line of the switches 12 to 19 fF,
       against the 10 fF a net of the sizing, and the minimum-size first stage of RESET_B is slowed
       by its wiring more than the gate of the RESET path.
     - None in this layout. The sizing is to take the extracted wiring into its loads, and the
       rows stand in ``signoff/pending`` with their figures.
     - The rows ``clkbuf_edge``, ``clkbuf_current`` and ``reset_skew`` on the extracted netlists.
   * - L7
     - low
     - The planted fault ``latch_short`` joins OUTP and OUTN with a metal2 bar in the SR latch, from
       the drain strap of XSP1B to its gate strap. By hand the extracted latch has 17 nets against
       the schematic's 18, with the ports OUTP and OUTN on one net, so LVS of ``floz_latch`` must
       fail. The bar keeps the metal2 rules, so DRC passes, and extraction still runs.
     - None needed. The faults check of the CI run on commit 8e1ba40 caught it on
       ``lvs:floz_latch`` ("the ports OUTP and OUTN are shorted").
     - ``latch_short``, with ``build = "make layout"`` and ``fails = "lvs"``.

Findings on the front end against kickback
------------------------------------------

K1 to K5 came from the plan's review of its section on kickback. N1 to N7 came from a review of the
changed front end with a- auto-zeroed on INP (the swap), given only the requirements, the plan and the
changed netlists. That review ran its own simulations on a copy of the tree, outside CI.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 27

   * - id
     - severity
     - failing case
     - fix, or reason for none
     - covered by
   * - K1
     - high
     - A 15 um and 30 um input gate moves about 20 fC of channel and 20 fC of overlap charge a side,
       so the 2 fC share needs over 95 % cancelled. With tens of ps between a phase and its
       complement the pfets release most of their charge while the nfets still join the pin to the
       plates, and a balance set at mid-supply holds only near that common mode.
     - Confirmed: balanced input gates alone moved the worst kick from fs and -40 C to sf and 125 C,
       and balanced feedback gates did the same over VCMI's 1.40 to 2.17 V. The input gates are
       balanced at mid-supply by the tables, and the dummies on g+ and g- track their gates' corner
       and node voltage. The row stays out of reach, with its analysis and three attempts in
       doc/design.rst, "The front end against kickback".
     - The kick bench's figures by group at every point, and the candidates' tables in
       doc/design.rst. The skew term is not predicted by ``floz size`` yet
       (``floz:predict:kickback``).
   * - K2
     - high
     - XFP and XFM open on PHI_AZ 0.5 ns before the plates leave INN, so their charge moves INN
       through Caz, and XEQ does the same at both RESET edges. Edges 0.1 ns apart were budgeted one
       at a time on a pin that decays over 10 ns.
     - The bench prints each group of edges less than about 2 ns apart on each pin, with the RESET
       edges in the close group. Dummies on g+ and g- take back two thirds of the feedback gates'
       charge and a third of the equalizer's on each side.
     - ``benches/kick.sp`` and ``tests/py/test_kick_bench.py`` (known pulses in each group and pin,
       unequal peaks in both orders, a missing edge that must fail).
   * - K3
     - high
     - Auto-zero at the input common mode needs a joint of negligible resistance, stores part of every
       input difference and ties the pins together. Even then g+ reaches about 3.56 V at fs and
       -40 C.
     - Not built. g_high and g_low stay pending with 4.01 V and -0.61 V on the new schematic.
     - ``g_high``, ``g_low``, ``az_recovery`` and ``kickback_large`` at every point.
   * - K4
     - medium
     - STROBE rises 7.25 ns before PHI_AZ and must stay high until the SR latch is set, so an early
       end leaves only 1.25 ns before PHI_AZ against the 6 ns delay row.
     - The early strobe was simulated but not built. With the first design and with the built front
       end it made the kick worse (32.9 against 22.1 mV at ss and -40 C for the latter), and with the
       swap it took 2.5 mV off the worst point. The timing, the port table and the delay row's bound
       stay as they are.
     - The candidates' table in doc/design.rst. ``delay`` and ``cycle_decisions`` at every point.
   * - K5
     - medium
     - A 20 % band on the wiring table passes a redraw that moved STB's rise by 8 % of its row.
     - Belongs to the sizing of the buffers for their drawn loads, which has its own issue.
     - Not built yet. ``azcomp:spec:clkbuf_edge`` and the other rows of the buffers stay pending.
   * - N1
     - high
     - With a- auto-zeroed on INP, an input that changes during auto-zero after the RESET pulse moves
       the plates apart while the loop is closed, and the loop slews at about 0.15 V/ns. A full-scale
       step 1 ns after the bench's change left -563 mV on the gates and a wrong decision in the next
       -1 mV cycle (11 mV at the input). With a- on INN and no dummies the same steps left at most
       22 uV.
     - The swap was turned down, and a- stays on INN.
     - The reviewer's probes at tt and 27 C. No bench of the project changes the input during
       auto-zero, so no row would have seen it.
   * - N2
     - high
     - With the swap the decision follows the sum of the input when PHI_AZ falls and at the strobe.
       -3 mV held until 14.0 ns and +2 mV at the strobe decided negative, where a- on INN decides
       positive, and the behavioural model's sampling at the strobe would no longer describe the
       block.
     - The swap was turned down.
     - The reviewer's probes. The polarity sentence of the plan holds again with a- on INN.
   * - N3
     - high
     - The kick depends on the input common mode, and the bench holds INN at mid-supply. With the
       swap the reviewer read 18.8 mV at 0.3 V, 15.1 mV at 1.65 V and 47.1 mV at 3.0 V at tt and
       27 C. The dummies on g+ and g- sit at VCMI whatever the input does, so they cannot follow the
       input gates' balance, which moves with the input common mode.
     - None yet. The row is defined on the bench at mid-supply, as the plan draws it. With the chosen
       front end, ``signoff sim`` runs of the kick bench outside CI at tt, 27 C and fs, -40 C read
       45.1 to 54.5 mV at a common mode of 0.3 V and 72.2 to 88.7 mV at 3.0 V, against 34.7 to
       64.9 mV and 102.1 to 123.9 mV for the first design. A sweep of the common mode in the kick
       bench is left for the next change of the front end.
     - Not covered by a row. Listed here as an open case.
   * - N4
     - medium
     - With the swap both gates leave both rails in every full-scale cycle. At 5 V, fs and -40 C, g+
       read 5.91 V and g- -0.92 V together, 5.9 V across the gates of the feedback gates and
       dummies, where the kit's device page gives 5.5 V.
     - The swap was turned down. With a- on INN g- stays near VCMI, and g+ still leaves the rails
       after a full-scale input (4.01 V at 3.3 V, CI run on 4d32ccc), which g_high holds. No row
       checks the gates at the 5 V of the stretch rows yet.
     - ``g_high`` and ``g_low`` at 3.3 V. The 5 V case is not covered.
   * - N5
     - low
     - A source impedance on one input only shifts the trip point by the kick. INP through 10 kOhm and
       1 pF with INN ideal moved the trip point to +2.65 mV with the swap, and +6.01 mV with a- on INN
       and no dummies, against 0.015 mV with both sources ideal.
     - The port table and "Residual offset" name the condition.
     - Not covered.
   * - N6
     - low
     - The predicted alpha left out the dummies' closed channels and read about 9 % high against the
       noise bench.
     - The input gain of the prediction counts the dummies' gates (0.793 against alpha 0.842).
     - ``floz check``, which holds ``input_gain`` to the tran bench within 25 %.
   * - N7
     - low
     - Documents and a bench comment still assumed a- on INN while the swap was in.
     - With the swap turned down they hold again. The tran bench's gain figure is now called
       ``input_gain``.
     - Read through with this change.
