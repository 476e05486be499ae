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
     - Not built yet (tran bench and phase generator), pending ``azcomp:spec:delay`` and
       ``floz:phasegen:xspice``.
   * - R2
     - high
     - The output of the g+ half (om) was routed to OUTP, so OUTP fell for INP above INN.
     - The convention is fixed. op rises with g+ and with INP, and OUTP is high exactly when INP minus
       INN is above the trip point. In ``floz_preamp`` the g+ input drives the om drain, so op rises
       with GP.
     - For the preamplifier, the ``preamp_gain_strobe`` row of ``signoff/azcomp.toml`` (a positive
       1 mV step on a+ must raise op above om by at least 40 mV x V/V). The comparator's polarity check
       in tran is not built yet.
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
     - ``floz size`` writes ``build/cells/``, and a ``[[rebuilt]]`` entry compares it with ``cells/``.
     - The ``[[rebuilt]]`` entry is in ``signoff/azcomp.toml``. ``floz size`` is not built yet, so
       the item is open under ``azcomp:rebuilt``.
   * - R6
     - high
     - A large thick-oxide input pair gives alpha = Caz/(Caz + Cin) of about 0.28, and noise and gain
       at strobe miss.
     - The input pair is at L 0.5 um and a gm/ID near 15. In ``floz_preamp`` its gate capacitance is
       about 0.07 pF, so alpha is about 0.9 before wiring (``doc/design.rst``).
     - The hand calculation in ``doc/design.rst``. The noise row and its second simulation with
       resistive switches are not built yet, pending ``azcomp:spec:noise``.
   * - R7
     - high
     - A halved tail slows the decision by only about 0.1 ns, so the delay row would not catch the
       planted fault.
     - Each fault gets a hand estimate before it is claimed, an uncaught fault stays listed as a miss,
       and the design is not slowed to catch it.
     - The ``tail_half`` entry in ``signoff/azcomp.toml``. Its patch is not built yet, pending
       ``azcomp:faults:tail_half``.
   * - R8
     - high
     - At 100 mV of input the input capacitors draw Cs times the input step every cycle, so kickback
       is 17 to 26 mV.
     - The binding row is at 1 mV from the trip point, and the large-input figure is the stretch row
       ``kickback_large``.
     - Not built yet (kick bench), pending ``azcomp:spec:kickback``.
   * - R9
     - medium
     - A one-point probit is biased by a systematic offset and needs hundreds of decisions.
     - The noise row is the rms of a trnoise source sized by .noise, held to .noise by
       ``noise_static``.
     - Not built yet (noise bench), pending ``azcomp:spec:noise`` and ``azcomp:spec:noise_static``.
   * - R10
     - medium
     - 3.3 V phases at a 5 V supply leave the input inverters' pfets on.
     - The phases swing VDD at every supply.
     - Not built yet (phase buffers), pending ``floz:cell:floz_clkbuf``.
   * - R11
     - high
     - The kit's mismatch for these devices has no Vth slope, so Pelgrom sizing underestimates the
       latch offset.
     - Mismatch tables from matched pairs, and the latch sized from them.
     - Not built yet, pending ``floz:tables``.
   * - R12
     - medium
     - A prediction made from the ss table stays within 25 % of simulation, so the planted fault
       passes the figure check.
     - ``floz check`` also compares VGS and gm of each device within bands from the tt tables.
     - Not built yet, pending ``floz:predict`` and ``azcomp:faults:ss_table``.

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
       opposite 1 mV.
     - Not built yet, pending ``floz:cell:floz_switches``.
   * - C3
     - medium
     - The block only buffers its phases, so the non-overlap gaps must arrive at its pins, and nothing
       tells a user the gaps or the PHI_AZ-before-PHI_AZD order.
     - The port table and the datasheet must state the least gaps and the edge order at the pins, and
       the benches must run at those least gaps.
     - Not built yet, pending ``floz:phasegen:xspice`` and ``floz:cell:floz_clkbuf``.
   * - C4
     - medium
     - A decision that flips back after the delay measurement is counted in ``bad_decisions`` but fails
       no row.
     - The tran bench must print no ``delay_ns`` unless ``bad_decisions`` is present and zero, at every
       corner and temperature of the delay row.
     - Not built yet, pending ``azcomp:spec:delay``.

Case C1 of the second reading said that ``reset`` in an ngspice trip-point search draws new mismatch at
every step. It did not hold here. With the models loaded as signoff loads them, ngspice 45 gave the same
drain current of a mismatched ``nfet_g5v0d10v5`` before and after ``alterparam`` and ``reset``, and a
different one for another seed. ``tests/py/test_mismatch_reset.py`` runs that probe in every test run,
so a change of ngspice's behaviour fails the tests. The offset bench will still print one latch
device's threshold at its first and last search steps and fail the run if they differ, as the pending
row ``azcomp:spec:offset`` says.
