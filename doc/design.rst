Design notes
============

The comparator
--------------

``floz_azcomp`` is an auto-zeroed comparator with input offset storage. Two auto-zero capacitors
(Caz+ and Caz-) sit in front of the telescopic-cascode preamplifier ``floz_preamp``, which drives a
StrongARM latch with an SR latch of NAND gates (``floz_latch``). The transmission gates of
``floz_switches`` connect the capacitors, and ``floz_clkbuf`` buffers the four phases and makes their
complements. The auto-zero capacitors are ``floz_caps``. Every cell is sized by ``floz size
specs/azcomp.tcl``, which writes its netlist to ``build/cells/``, and ``make cells`` copies them to
``cells/``.

In auto-zero (PHI_AZ and PHI_AZD high) each preamplifier input is tied to the output of its own half,
g+ to om and g- to op, and both outer plates a+ and a- sit on INN. Each capacitor then stores INN
minus the amplifier's common mode and offset. PHI_AZ opens first and PHI_AZD a little later, so the
feedback gates inject a charge that does not depend on the input. In compare (PHI_SMP high) a+ moves
to INP while a- stays on INN through gates of the same size. The preamplifier integrates INP minus INN
until STROBE fires the latch, and the SR latch holds the decision while the latch resets. A short
pulse at the rising edge of PHI_AZ (RESET) closes a gate between g+ and g-, so that the auto-zero
after a full-scale compare starts with no difference between them.

op rises with g+, g+ follows a+ and a+ follows INP in compare, and the latch's INP input is op. OUTP is
therefore high exactly when INP minus INN is above the trip point. The captured decisions of the tran
bench check this polarity at every corner.

Ports of floz_azcomp
~~~~~~~~~~~~~~~~~~~~

The ports are in the order of the subcircuit line.

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - INP, INN
     - input
     - signal inputs, 0 to VDD, from a low-impedance source (see "Residual offset")
   * - PHI_AZ, PHI_AZD, PHI_SMP, STROBE
     - input
     - phases from VSS to VDD, buffered inside the block, with edges of at most 0.3 ns. PHI_AZ falls
       at least 0.5 ns before PHI_AZD. PHI_SMP rises at least 1.0 ns after PHI_AZD has fallen, and
       PHI_AZ and PHI_AZD rise at least 1.0 ns after PHI_SMP has fallen. STROBE rises at least 4.5 ns
       after PHI_SMP. Every gap is taken at half the supply (see "Phase timing").
   * - OUTP, OUTN
     - output
     - decision, held by the SR latch from the strobe until the next one
   * - IBIAS
     - input
     - 10 uA reference current sunk by the block
   * - VDD, VSS
     - supply
     - 3.3 V

Budget
~~~~~~

The specification binds the residual offset (3 mV as abs(mean) + 3 sigma), the noise (0.5 mV rms),
the decision delay at 1 mV (6 ns) and the supply current (600 uA). We split each limit among the cells
as below, and every row of a cell takes its limit from this table. alpha is 0.842 and the
preamplifier's least gain at strobe over the corners is 49.6 (sf, 125 C, on the extracted netlist,
from ``signoff sim signoff/azcomp.toml preamp_step`` on the tree of this sizing), so the latch sees
1 mV at the input as at least 41.8 mV. The latch's bench and its delay row use 37 mV, a little less.

.. list-table::
   :header-rows: 1

   * - limit
     - share
     - row and its limit
   * - offset, 3 mV
     - the latch takes a quarter, 0.75 mV as 3 sigma at the input, which is 10.44 mV sigma at the latch
       (0.25 mV times 0.842 times 49.6)
     - latch_offset, sigma at most 10.4 mV
   * - offset, 3 mV
     - the memory of a full-scale compare takes a tenth of the 1 mV test input
     - az_recovery, at most 100 uV
   * - the rails
     - g+ and g- stay between VSS and VDD after a full-scale compare (case C2)
     - g_high at most 3.3 V, g_low at least 0 V
   * - delay, 6 ns
     - the latch takes 3 ns from 37 mV, including its SR latch; the phase buffers, the preamplifier's
       integration and margin take the rest
     - latch_delay, at most 3 ns
   * - delay, 6 ns
     - regeneration must fit in the latch's 3 ns less about 0.5 ns of integration, over
       ln(1.65 V / 37 mV) = 3.8 time constants
     - latch_tau, at most 650 ps
   * - current, 600 uA
     - the preamplifier takes 340 uA, the phase buffers with their gate loads and the latch 130 uA,
       and 130 uA is left for spread
     - preamp_current, at most 340 uA, and clkbuf_current, at most 130 uA
   * - auto-zero time, 10 ns of slots 0 and 1
     - seven time constants of the gates and Caz, 1.43 kOhm in all, shared equally by the input and
       feedback gates
     - switch_ron_input and switch_ron_feedback, at most 714 Ohm
   * - alpha at least 0.7, noise share 250 uV at 125 C, loop UGF at least 101 MHz
     - Caz from 0.513 pF (the noise share, with alpha needing 0.44 pF) to 2.532 pF (the unity-gain
       frequency), at any capacitor corner, as floz size computes them
     - caz, 0.52 to 2.53 pF
   * - non-overlap, 0.5 ns at the switch gates
     - a buffered edge no longer than the least gap, and a fifth of the gap for the skew of a phase
       against its complement
     - clkbuf_edge at most 0.5 ns, clkbuf_skew and reset_skew at most 100 ps
   * - auto-zero time
     - the reset pulse must last two time constants of the equalizing gate with the capacitors on
       g+ and g- (about 0.15 ns each), and leave 9 ns of PHI_AZ to the loop
     - reset_pulse, 0.3 to 2 ns

The offset share of the latch is split again in power. Its input pair takes one half and its
cross-coupled nmos pair four tenths, and the cross-coupled pmos pair the rest.

The preamplifier
----------------

``floz_preamp`` is the gain stage of the comparator. It is a fully differential telescopic cascode with
an NMOS input pair, NMOS cascodes, PMOS cascode loads and an NMOS tail. During auto-zero each input is
tied through a feedback switch to the output of its own half (GP to OM, GM to OP), so the amplifier
closes unity negative feedback around itself, and each auto-zero capacitor (Caz, 1 pF) stores the
input common mode minus the amplifier's offset. In compare the gates float on Caz, and the amplifier
integrates the input difference onto its outputs until the latch is strobed.

The input pair drives the opposite output. GP is the gate of XM1, whose drain (through XM3) is OM, so
OP rises with GP. This is the polarity convention of the comparator (op rises with INP).

The sizes come from the sizing engine, ``floz size specs/azcomp.tcl``, which writes
``build/cells/floz_preamp.spice``. ``make cells`` copies it to ``cells/``, where it is committed. The
first cell of commit 9aaec2f was sized by hand, and the engine's choices in the spec file (the gm/ID of
each device group, the common mode and the currents) were taken from that cell, so the two differ by a
few percent in width. The CMFB pairs are the exception. They now run at gm/ID 8 and are a third as wide
(see "Common-mode loop").

Ports
~~~~~

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - GP, GM
     - input
     - gates of the input pair, driven through Caz (g+ and g- of the comparator)
   * - OP, OM
     - output
     - differential outputs to the latch (op and om)
   * - VCM
     - output
     - the common-mode reference, for the reset of g+ and g- in later cells
   * - IBIAS
     - input
     - 10 uA reference current sunk by the cell
   * - VDD, VSS
     - supply
     - 3.3 V

Devices
~~~~~~~

Every device is a thick-oxide ``nfet_g5v0d10v5`` or ``pfet_g5v0d10v5``. NMOS bodies are on VSS and
PMOS bodies on VDD. W is the total width of a device, in um. The currents are the simulated ones at tt
and 27 C from ``floz check`` on commit 8a0fd83.

.. list-table::
   :header-rows: 1

   * - device
     - role
     - W / L (um)
     - fingers
     - current (uA)
   * - XM1, XM2
     - input pair
     - 4 x 23 / 0.5
     - 4 separate fingers each, common centroid
     - 104
   * - XMD1
     - dummy fingers at the row ends, all terminals on VSS
     - 4 x 23 / 0.5
     - 4
     - 0
   * - XM3, XM4
     - NMOS cascodes
     - 40 / 0.5
     - 4
     - 104
   * - XM7, XM8
     - PMOS cascodes
     - 37.2 / 0.5
     - 4
     - 104
   * - XM5, XM6
     - PMOS loads, gates driven by the CMFB
     - 39.6 / 1
     - 4
     - 104
   * - XMT
     - tail, 20 times XMB0
     - 86.4 / 1
     - 8
     - 208
   * - XMC1 to XMC4
     - CMFB difference pairs
     - 2.8 / 1
     - 1
     - 8.4 (sense side), 11.2 (reference side)
   * - XMCT1, XMCT2
     - CMFB tails
     - 8.6 / 1
     - 2
     - 19.6
   * - XMC5
     - CMFB diode, mirrored into the loads
     - 7.9 / 1
     - 1
     - 22.3
   * - XMB0
     - IBIAS diode
     - 4.3 / 1
     - 1
     - 10
   * - XMB1, XMB2, XMP0 to XMP2
     - bias mirrors
     - 4.3 / 1 and 9.2 / 1
     - 1
     - 10.1 to 10.5
   * - XMRA, XMRB
     - CM reference stack (tail replica and input replica)
     - 44.8 / 1 and 5.4 / 0.5
     - 4 and 1
     - 10.5
   * - XMCA, XMCB
     - NMOS cascode bias stack
     - 2.9 / 2 and 3.4 / 0.5
     - 1
     - 10.1
   * - XMPC
     - PMOS cascode bias diode
     - 1 / 2
     - 1
     - 10.1

Every MOS line carries AD, AS, PD and PS from its finger arrangement, with 0.29 um of diffusion beside
each gate as the kit's schematic symbols count it, so the schematic simulation includes the drain
junctions.

Bias and common mode
~~~~~~~~~~~~~~~~~~~~

IBIAS enters the diode XMB0, which sets the tail, the two CMFB tails and three 10 uA branches. The
common-mode reference VCM is the top of a stack of two diodes carrying 10 uA. XMRA is sized to have the
tail node's voltage as its VGS, and XMRB to have the input pair's VGS at the tail node's body bias, so
VCM is the common mode at which the input pair runs with its tail node where the sizing put it. In
auto-zero the input and output common modes are the same node, so VCM sets both.

The NMOS cascode bias comes from a second stack in the same way. XMCA has the cascode node's voltage
(tail node plus 0.35 V, the input pair's chosen drain-source voltage) as its VGS, and XMCB the NMOS
cascode's VGS at that body bias. The PMOS cascode bias is one diode, XMPC, whose VSG leaves 0.75 V
across the loads.

We chose a continuous CMFB with two difference pairs over a switched-capacitor one. The preamplifier
must hold its common mode in compare as well as in auto-zero, with no phase of its own to refresh a
switched-capacitor CMFB, and the device list has no resistor to sense the common mode with. The two
pairs run at gm/ID 8 and compare OP and OM with VCM, and their reference sides feed the diode XMC5,
whose gate drives the loads. The CMFB draws 40 uA.

Common-mode loop
~~~~~~~~~~~~~~~~

The common-mode loop runs from the outputs through the CMFB pairs and the diode XMC5 to the load gates.
It cannot be opened on the extracted netlist, so ``benches/preamp_cm.sp`` holds the cell in auto-zero and
steps the CM reference by 3 mV through a large capacitor. VCM feeds only the reference side of the
CMFB pairs, so the output common mode answers as the closed loop, and the bench prints its overshoot
(``cm_overshoot_pct``), its settling to 1 % and the size of the step. The row ``preamp_cm_step`` allows
10 %, the overshoot of a second-order loop with about 60 degrees of phase margin, as for the
differential loop.

The first sizing ran the CMFB pairs at gm/ID 13. Opened at the load gates with both injections, that
loop had 40 dB of gain, a crossing at 53 MHz and 63 degrees of phase margin at tt and 27 C, and the
reference step overshot by 9.3 % on the schematic and 12.7 % on the extracted netlist. The pole at the
load gates, where XMC5 drives the large loads, is close to the crossing. At gm/ID 8 the pairs' gm is
lower and so is the crossing, and the overshoot fell to 3.6 % on the schematic with the same current.
gm/ID 10 gave 6.2 %, and doubling the CMFB current gave 1.7 % but would break the 340 uA row.

The lower gm/ID made the CMFB pairs' gate-source voltages differ more between their sense and
reference sides, and VCMI at sf and 125 C fell to 1.40 V. The NMOS cascode's drain-source voltage there
is the input pair's VGS less the chosen 0.4 V, and its margin fell to 1 mV. We lowered the input pair's
drain-source voltage to 0.35 V, which needed the noise table to reach VDS 0.3 V. The least margin is
now 0.16 V at sf and 125 C, with the input pair's 0.19 V at fs and -40 C close behind.

The latch
---------

``floz_latch`` is a StrongARM latch with a NAND SR latch. The input pair XMI1 and XMI2 (gates INP and
INN) stands on the tail XMT, which STROBE turns on. Above the pair the cross-coupled nmos XMN1 and XMN2
and pmos XMP1 and XMP2 regenerate on the nodes LN and LP, and LN falls when INP is above INN. While
STROBE is low, four reset pfets pull LN, LP and the pair's drains XP and XN to VDD. Each of LN and LP
drives two inverters, and the buffered nodes set the SR latch, OUTP = NAND(LNB, OUTN) and
OUTN = NAND(LPB, OUTP). The SR latch holds the decision while the StrongARM resets.

The first netlist of this cell drove the NAND gates from LN and LP directly. In the six-cycle bench the
latch then kept its previous decision at 79 mV of input, because a NAND input loads its node by the
Miller charge of the NAND's last state, and that favours the previous decision. The inverters load LN
and LP equally whatever the SR latch holds.

``floz size`` sizes the latch from the offset budget and then from the regeneration time constant.

1. The latch's sigma may be 10.44 mV. The input pair takes half of it in power, 7.38 mV, and the
   mismatch table at L 0.5 um and gm/ID 10 gives a width of 6.8 um.
2. The cross-coupled nmos move the trip point by 0.59 times their own offset. This sensitivity came
   from ``benches/latch.sp`` at tt and 27 C, with a 10 mV gate shift on one device at a time, on the
   first sizes of the latch (the same runs gave 1.00 for the input pair and 0.18 for the pmos). With
   four tenths of the variance the nmos pair may have 11.2 mV and needs 3.0 um. The pmos are twice as
   wide.
3. The width for the regeneration target of 150 ps is below these, so the mismatch sets the sizes.
   The tail is twice the input pair, and the reset devices, inverters and NAND gates are the smallest
   that the layout draws well (1 um nfets, 2 um pfets, and 2 um nfets in the NAND stacks).

The first sizes had a 1 um cross-coupled pair, sized for the time constant alone, and were made for a
least gain at strobe of 43.4, before the preamplifier changes under "Common-mode loop". Their 40
samples gave a sigma of 13.6 mV against the 9.1 mV that the budget allowed then, and the gate shifts
showed that the cross-coupled nmos gave most of it (9.7 mV). Step 2 was added for that.

The predicted time constant is the node capacitance over gm at the regeneration point, with LN and LP
at half the supply. The cross-coupled nmos stands on XP, whose voltage is solved so that it carries
the input device's current, and the input device in triode below it degenerates its gm. The node
holds the cdd and cgg of both cross-coupled devices, their cgd once more (it sees the differential
swing twice), the reset drain, the inverter's gate, 5 fF of wiring and the drain junctions from the
junction table. On the second sizes of the latch (a 3.9 um cross-coupled nmos), the estimate without the degeneration
and junctions was 30 ps against 49 ps simulated at tt and 27 C.
The predicted sigma adds the input pair's table sigma and the two cross-coupled pairs' table sigmas
weighted by their sensitivities. The sensitivities are themselves from a simulation, so the sigma
check is not independent of the bench, and it would not notice a change of the latch's topology.

``benches/latch.sp`` drives the latch alone at a common mode of 1.85 V with 10 fF on each output. A
14-step bisection between -60 and +60 mV, one strobe cycle a step with ``alterparam`` and ``reset``,
finds the trip point to 7.3 uV and prints ``latch_offset_mv``. Before and after the search it runs
100 ps of a decision at zero input and prints LN - LP, and it withholds the offset if the two differ,
since a mismatch sample drawn anew at a reset would move them. The bench first read the threshold
shift of XMI1 itself, but the extracted netlist names its devices otherwise, and the probe stopped
every run. The time constant comes from the
growth of LN - LP from 50 to 450 mV at 1 mV above the trip point, and the delay from STROBE at half the
supply to the rising output at +37 mV and -37 mV. ``.option reltol=1e-4`` is set because at the default
tolerance the trip point moved by up to 0.3 mV with the time step.

The switches
------------

``floz_switches`` holds seven transmission gates of equal length (0.5 um) and four dummy gates. XSA
(a+ to INN on PHI_AZD) and XSS (a+ to INP on PHI_SMP) switch the input side, and XDA and XDS keep a- on
INN through gates of the same size on the same phases, so that both capacitors see the same charge.
XFP (g+ to om) and XFM (g- to op) close the auto-zero loop on PHI_AZ. XEQ joins g+ and g- during RESET.
Each gate's nfet is on the phase and its pfet on the complement. VCMI reaches 2.17 V at fs and -40 C,
where an nfet alone has little gate drive, so the feedback gates are transmission gates too.

The dummies XGPF and XGMF sit on g+ and g- with source and drain joined, and their nfets and pfets are
on the complements of PHI_AZ. When PHI_AZ falls they open a channel as the feedback gates close theirs,
so they take back the part of the feedback gates' charge that would stay on g+ and g- and reach INN
through Caz. XGPE and XGME do the same for the equalizer on RESET. Each dummy is a share of its gate
(``choose gate_dummy_share 0.67``), two thirds of a feedback gate and a third of the equalizer on each
side, in whole 5 um fingers. The share came from the kick bench (see "The front end against
kickback").

``floz size`` reads the on-conductance of a 5 um finger at VDS 0.05 V from the switch table, which
covers VGS and VSB from 0 to 3.3 V. For a gate of n fingers with twice the width in pfets it finds the
worst on-resistance over the signal range in 50 mV steps and takes the least n that meets the gate's
share of 714 Ohm. The input gates are judged from 0 V to VDD and the feedback gates over the 1.3 to
2.4 V window of the ``preamp_cm`` row. Both worst cases fall near 2.05 V, where both devices are weak,
and three 5 um nfet fingers with six pfet fingers give 494 Ohm. The equalizing gate has the size of the
feedback gates.

The input gates then take more nfet fingers while that brings their net charge at mid-supply nearer
zero. ``floz size`` integrates cgs + cgd of the sweep table over each device's gate swing, with both
ends on the node, and adds the overlap below VGS 0 (``input_charge_fc``). The body bias is held to the
table's highest VSB of 1.5 V, 0.15 V short of mid-supply. Three nfet fingers against six pfet fingers
leave +10.2 fC, four leave -4.2 fC and five -18.6 fC, so the input gates have four nfet fingers and
read 486 Ohm at tt. Extra fingers only lower the on-resistance.

``benches/switches.sp`` closes one phase at a time in four copies of the cell, drives 5 mV across each
closed gate and sweeps its signal voltage, and prints the worst on-resistance of the input gates
(``ron_input_ohm``) and of the feedback and equalizing gates (``ron_feedback_ohm``), with the voltage of
each worst case and the largest difference between a+ and a- gates.

Full-scale inputs
~~~~~~~~~~~~~~~~~

After a full-scale compare, a+ has moved by the whole input difference and g+ follows it by alpha, so g+
leaves the rails. The feedback gate's junctions then conduct and disturb the charge on Caz+ (case C2
of ``doc/design_review.rst``). The RESET pulse closes XEQ at the start of PHI_AZ, so the auto-zero loop
starts with g+ equal to g-. We also tried resetting g+ and g- to the preamplifier's VCM instead. That
node is a diode stack at 10 uA and cannot take the charge back quickly. On the cells of the second
latch sizing the residual grew from 67 to 93 uV at tt and 27 C and from 208 to 372 uV at ss and 125 C,
so XEQ stayed.

``benches/tran.sp`` runs the whole comparator through six periods: +1 mV, -1 mV, INP at VDD with
INN at 0, -1 mV, INP at 0 with INN at VDD, and +1 mV, around half the supply (see "Decisions, delay
and current"). Besides its delay and current it prints the extremes of g+ and g- (``gp_high_v``,
``gp_low_v``), alpha measured from the 1 mV steps, and ``az_residual_uv``: how far the auto-zero after
each full-scale period leaves g+ - g- from where a 1 mV period leaves it, divided by alpha. It took the
place of the six-cycle bench ``azcomp_cycle``, which drove the phases from pulse sources.

The auto-zero capacitors
------------------------

``floz_caps`` draws Caz+ and Caz- each as four square ``cap_mim_m3_1`` units with the top plate on the
preamplifier's gate (GP or GM) and the bottom plate on a+ or a-. The layout will place them in two rows
in ABBA order inside a ring of 16 dummy units, so the netlist carries the dummies as their own devices
with both plates on VSS. ``floz size`` reads the area capacitance and the edge growth of the unit from
the kit's nominal capacitor file (2 fF/um2 and 0.15 um) and makes each unit 11.03 um square, 0.9999 pF
for four units. A unit count that is no whole number, or a side outside 2 to 30 um, is refused.

``benches/caps.sp`` measures Caz+ and Caz- from the reactance at 1 MHz and prints the smaller as
``caz_pf``. The kit's MIM model has no capacitance to the substrate, so the bottom-plate ratio cannot
be measured on the schematic and waits for the extracted layout.

The phase buffers
-----------------

``floz_clkbuf`` drives the switch gates and the latch's strobe. Each phase reaches its nfet gates
through two inverters and its pfet gates through an always-on transmission gate and one inverter, so the
true and complement paths both have two stages. The strobe passes two inverters. RESET is made from
PHI_AZ and PHI_AZ delayed by three slow inverters (L 1 um) in a NAND, and leaves through two stages on
each of RESET and RESET_B in the same way as the phases. Its first netlist made RESET_B from RESET
through one more inverter, which skewed the pair by 112 ps at tt and 27 C. The matched paths bring that
to 61 ps.

``floz size`` sizes each driver for the gate load of its net (cgg at full drive from the tables, plus
10 fF of wiring) and a 10 to 90 % edge of 300 ps, from the current that the tables give over the swing,
including the driver's own drains. The delay gate of each complement path is a quarter of its
driver, and the first inverter of each true path half of its driver (``choose first_fanout 2``),
because the always-on gate passes the pin's edge faster than an inverter at the same fanout. With
both at a quarter, the buffers resized for the dummies on g+ and g- lagged their phases behind their
complements by up to 122 ps at ss and 125 C after extraction, and at half the skew read 50.8 ps at its
worst point (ff, 125 C), in ``signoff sim`` runs of the clock-buffer bench outside CI and in the CI
run on 4d32ccc. Before the dummies, the drivers were small enough that the first inverters sat at
their least width and a fanout of about 2.5. The predicted current counts every buffered net charged
once a period at 40 MHz.

``benches/clkbuf.sp`` drives the cell with the phases of a 25 ns period and loads it with a copy of
``floz_switches`` and a copy of ``floz_latch``. In the second period it prints the slowest edge, the
skew of each phase against its complement and of RESET against RESET_B, the largest delay from a pin,
the width and count of the RESET pulse, and the average supply current of the buffers, their loads and
the latch.

Phase timing
------------

``benches/phasegen.sp`` makes the four phases in XSPICE digital models, and every bench of the whole
comparator includes it. A 160 MHz master clock steps a two-bit Johnson counter of ``d_dff`` through the
four 6.25 ns slots of each period. PHI_SMP follows the counter's second bit (slots 2 and 3), STROBE is
slot 3, and PHI_AZ is the complement of PHI_SMP. Three delays of ``d_inverter`` and ``d_buffer`` models
make the gaps, each gated by ``d_and`` or ``d_or`` so that the order cannot be lost. PHI_AZ rises only
once PHI_SMP has been low for ``gap_az``, PHI_SMP rises only once PHI_AZD has been low for
``gap_smp``, and PHI_AZD rises with PHI_AZ and falls ``gap_order`` after it. Every other gate of the
generator takes 0.1 ns. ``dac_bridge`` drives the pins from VSS to VDD with linear edges of 0.3 ns.
OUTP returns through ``adc_bridge`` to a capture ``d_dff`` that the counter clocks at the slot-1 edge of
the next period, 12.5 ns after the strobe.

The gaps are the least ones that the port table states, and every bench runs at exactly those. The
block needs them because its buffers take part of each gap. With 1.0 ns at the pins, the least
non-overlap at the switch gates is 0.607 ns at sf and 125 C, so the schematic needs 0.89 ns there to
keep its 0.5 ns. We state 1.0 ns, which leaves 0.11 ns for the wiring of the layout that is still to
come. ``gap_order`` is 0.5 ns. With it the feedback gates are fully off at least 0.19 ns (ss, 125 C)
before the input gates start to open, which the row ``az_order`` holds at every point.

A first generator delayed PHI_AZD by ``gap_order`` on both edges. The auto-zero after a full-scale
compare then started with a+ and a- floating for 0.5 ns while the RESET pulse equalized g+ and g-, and
the residual of ``az_recovery`` rose from 124 uV to 302 uV at tt and 125 C, in two ``signoff sim
signoff/azcomp.toml tran --schematic`` probes outside CI, one for each generator. PHI_AZD now rises one gate
after PHI_AZ.

The edges below are those of period 1 of ``benches/tran.sp`` at tt and 27 C on the schematic, at half
the supply and from the start of the period, printed in the signoff run of the CI run on commit
155a0d2. The switch gates are the outputs of ``floz_clkbuf``. The
true line of each phase drives the nfet gates and the complement the pfet gates, which fall and rise
the other way.

.. list-table::
   :header-rows: 1

   * - phase
     - rises at the pin
     - falls at the pin
     - rises at the gate
     - falls at the gate
     - complement falls
     - complement rises
   * - PHI_AZ
     - 1.353 ns
     - 12.953 ns
     - 1.590 ns
     - 13.234 ns
     - 1.571 ns
     - 13.199 ns
   * - PHI_AZD
     - 1.453 ns
     - 13.453 ns
     - 1.690 ns
     - 13.739 ns
     - 1.672 ns
     - 13.691 ns
   * - PHI_SMP
     - 14.453 ns
     - 25.353 ns
     - 14.690 ns
     - 25.639 ns
     - 14.672 ns
     - 25.591 ns
   * - STROBE
     - 19.103 ns
     - 25.353 ns
     - 19.334 ns
     - 25.610 ns
     -
     -

The buffers delay each edge by 0.22 to 0.29 ns. A falling true line lags its rising one by about
0.05 ns, which is what the gaps lose at half the supply. The non-overlap row counts more than that.
A gate is off once its true line is below 10 % and its complement above 90 % of the supply, and it
starts to turn on when either line passes that level the other way, so each edge's swing also comes off
the gap.

The Verilog phase generator
---------------------------

``digital/phasegen.v`` is the same generator in Verilog. It follows ``benches/phasegen.sp`` gate for
gate: a two-bit Johnson counter on the master clock, the three gap delays and the delays of one gate as
transport delays (``<= #``), and the capture flip-flop on the counter's first bit. Its parameters
``GAP_ORDER``, ``GAP_SMP`` and ``GAP_AZ`` are the least pin gaps of the port table in ps, and ``GATE``
is the gate delay of 100 ps. ``benches/phasegen_cosim.sp`` wraps it in the subcircuit
``phasegen_verilog``, with the pins of ``phasegen``, the same master source and the same bridges.
``benches/tran_cosim.sp`` is ``benches/tran.sp`` with this generator in place of the XSPICE one. The
two decks share the comparator, its inputs and every measurement in ``benches/tran_common.sp``.

``make cosim`` builds ``build/cosim/phasegen.so`` with ngspice's ``vlnggen`` script. It runs Verilator
with ``--timing``, which keeps the ``#`` delays, and g++ with Verilator's own flags, which hold no
``-march``. ``vlnggen`` exits 0 when Verilator stops on an error, so the target fails when no library
is left afterwards. ``make icarus`` runs ``digital/tb_phasegen.v`` on the Verilog alone under Icarus.

Three things part the two generators' edges. We measured the first on a deck that runs both
generators side by side without the comparator, in probes outside CI that the repository does not
keep, and the other two in the tran benches.

* ``d_cosim`` delays each output by its ``delay`` parameter, 1 ns unless set, and ``adc_bridge`` by
  1 ns unless set. With both defaults each edge of the Verilog generator came 1.998 ns after the
  XSPICE one, which is the 2 ns that the plan's probe saw. ``benches/phasegen_cosim.sp`` sets the
  clock's bridge and ``d_cosim`` to 1 ps. ``d_cosim`` takes no less, since 0, 1 fs, 0.1 ps and 1 ps
  gave the same edges and 5 ps moved them by 4 ps. OUTP's bridge takes one gate, as in the XSPICE
  generator.
* Verilator counts time in whole ps, the module's time unit, and ``d_cosim`` hands it the SPICE time
  cut down to that step. Each pin edge of the Verilog generator comes 0.3 to 1.1 ps after the XSPICE
  one.
* At the operating point the outputs of ``d_cosim`` are logic 0, whatever the Verilog's initial
  states, which reach the pins as events one delay after the start. So PHI_AZ and PHI_AZD rise at
  0.15 ns in the cosim run, while the XSPICE generator holds them high from the operating point, and
  the cosim bench's operating point has every switch open. At both operating points OUTP and OUTN sit
  at 1.219 V, because the SR latch is symmetric, and the latch resolves during slot 0 to whichever side
  the start favours. At tt and 27 C the capture of period 0, before any strobe, read 1 with the XSPICE
  generator and 0 with the Verilog one, so CAPTURED rose at 31.5 ns in the cosim run only. This is the
  first-edge offset. From the first strobe on, both capture the same decisions.

``tests/py/test_phasegen_cosim.py`` runs both tran benches at tt and 27 C on the schematic and holds
the rise and the fall of each phase pin in periods 1 and 2, and the two capture edges after 50 ns, to
each other within 20 ps. The largest difference is 1.1 ps. Copies of the Verilog with PHI_AZ and
PHI_AZD swapped in the port list, which ``d_cosim`` maps by order, and with ``GAP_SMP`` doubled are
built and fail it by 100 to 500 ps and by 1 ns.

The edges below are those of period 1 at tt and 27 C on the schematic, at half the supply and from the
start of the period, in the two tran benches of the signoff run of the CI run on commit 24fc7dd. The
gate columns are the outputs of ``floz_clkbuf``, as in "Phase timing". Both generators take the master
clock from the same pulse through ``adc_bridge``, and in both runs STROBE rises in period 2 14.5 ps
later than a whole period after its rise in period 1. The stand-in of ``tests/py/test_tran_bench.py``
shows the same at the bench's 150 ps step. We did not trace it further.

.. list-table::
   :header-rows: 1

   * - edge
     - pin, XSPICE (ns)
     - pin, Verilog (ns)
     - gate, XSPICE (ns)
     - gate, Verilog (ns)
   * - PHI_AZ rises
     - 1.3527
     - 1.3530
     - 1.5902
     - 1.5906
   * - PHI_AZ falls
     - 12.9527
     - 12.9530
     - 13.2341
     - 13.2339
   * - PHI_AZD rises
     - 1.4527
     - 1.4530
     - 1.6905
     - 1.6907
   * - PHI_AZD falls
     - 13.4527
     - 13.4530
     - 13.7387
     - 13.7396
   * - PHI_SMP rises
     - 14.4527
     - 14.4530
     - 14.6896
     - 14.6899
   * - PHI_SMP falls
     - 25.3527
     - 25.3530
     - 25.6391
     - 25.6394
   * - STROBE rises
     - 19.1027
     - 19.1030
     - 19.3342
     - 19.3343
   * - STROBE falls
     - 25.3527
     - 25.3530
     - 25.6101
     - 25.6105
   * - PHI_AZ complement falls
     - -
     - -
     - 1.5714
     - 1.5716
   * - PHI_AZ complement rises
     - -
     - -
     - 13.1990
     - 13.1993
   * - PHI_AZD complement falls
     - -
     - -
     - 1.6721
     - 1.6723
   * - PHI_AZD complement rises
     - -
     - -
     - 13.6911
     - 13.6918
   * - PHI_SMP complement falls
     - -
     - -
     - 14.6720
     - 14.6722
   * - PHI_SMP complement rises
     - -
     - -
     - 25.5910
     - 25.5912

``tran_cosim`` carries two rows of its own at the 15 points of the non-overlap row, held on the
schematic while ``floz_azcomp`` has no layout. In the signoff run of the CI run on commit 24fc7dd both
held at every point. The non-overlap with the Verilog generator differs from the XSPICE one's by at
most 1.4 ps at any of the 15 points.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt, 27 C
     - worst, where
     - the same with the XSPICE generator
   * - nonoverlap_cosim
     - at least 0.5 ns
     - 0.6957 ns
     - 0.6085 ns, sf, 125 C
     - 0.6964 ns and 0.6071 ns, sf, 125 C (``nonoverlap``)
   * - bad_decisions_cosim
     - at most 0
     - 0
     - 0 at all 15 points
     - 0 at all 15 points (``cycle_decisions``)

One run of each tran bench at tt and 27 C on the schematic, on the decks that ``signoff sim`` wrote
for the tree of commit 0654c2b, three times each on one core of a machine busy with a CI run, took
8.0 to 8.4 s with the XSPICE generator and 7.5 to 8.1 s with the Verilog one. The comparator's
transistors take nearly all of a run, and ``d_cosim`` adds nothing that these runs can resolve.
Building the library took 11 s with two jobs in the CI run on commit 24fc7dd. It is built once in
``make test`` and once in the copy of the planted fault.

The Icarus bench drives the master clock and an OUTP that alternates each period, records every pin
edge, and checks periods 1 to 5 from the Verilog alone, 155 checks in all. Each edge must lie in its
slot and repeat 25 ns after the same edge of the period before. Each gap must keep its least value of
the port table (0.5, 1.0 and 1.0 ns, and 4.5 ns from PHI_SMP to STROBE), the edges must come in order,
and the capture must fall in slot 1 of the next period, after STROBE has fallen and before the next
STROBE, and take the decision that OUTP showed 6 ns after STROBE. It prints one line for each failed
check and ``tb_phasegen: N passed, N failed``, and stops with ``$fatal`` on any failure.
``tests/py/test_icarus_bench.py`` makes it fail on each gap 1 ps below its least value, on a STROBE
4.499 ns after PHI_SMP, on the swapped pair, on a capture in slot 2, and on a missing, cut or renamed
module, and pass at the least values.

Decisions, delay and current
----------------------------

``benches/tran.sp`` runs ``floz_azcomp`` with the phase generator through six periods at 40 MHz,
about mid-supply. After the auto-zero of period 0, which starts from the operating point with PHI_AZ
high, the inputs are +1 mV, -1 mV, full scale up (INP at VDD, INN at 0), -1 mV, full scale down and
+1 mV, each applied as PHI_AZ rises at the pin. IBIAS is drawn from the same VDD. The bench prints the
figures below, and those of the full-scale rows under "Rows of the cells".

.. list-table::
   :header-rows: 1

   * - figure
     - how it is measured
   * - ``bad_decisions``
     - captured decisions whose sign differs from the input's, out of six
   * - ``delay_ns``
     - from STROBE crossing half the supply at the pin to the later of OUTP and OUTN crossing it, in
       the three 1 mV periods whose decision changes the outputs (periods 1, 3 and 5), the largest.
       It is printed only when ``bad_decisions`` is zero.
   * - ``idd_ua``
     - average supply current over periods 1 to 5, IBIAS included
   * - ``nonoverlap_ns``
     - least gap at the switch gates between PHI_AZ or PHI_AZD and PHI_SMP, at both ends of compare
       in every period, by the 10 and 90 % rule of "Phase timing"
   * - ``az_lead_ns``
     - least time from the feedback gates being fully off to the input gates starting to open
   * - ``gain_to_latch``
     - op minus om as STROBE rises at the pin, per volt of INP minus INN, from periods 0 and 1

Periods 1 and 3 decide -1 mV after a positive decision, the second one right after a full-scale
compare, and period 5 decides +1 mV after the negative full scale. Only these three move the outputs
at 1 mV, since period 0 follows no decision. Taking the later output counts the second NAND of the SR
latch, so the figure is the time until both outputs hold the new decision. The capture at the slot-1
edge of the next period leaves 12.5 ns from the strobe, which covers the 1 ns of the slowest decision
and the 0.1 ns of the bridge (case R1).

The rows ``delay``, ``current`` and ``nonoverlap`` are held on the schematic of ``floz_azcomp`` at the
five corners and three temperatures, as signoff's schematic items of those rows. The rows themselves
stay open, because the block has no layout yet. The same deck at a 5 V supply gives the stretch rows
``delay_5v``, ``current_5v`` and ``nonoverlap_5v``. Every decision was right at every point, at both
supplies. The figures come from the signoff run of the CI run on commit 155a0d2.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt, 27 C
     - worst, where
   * - delay
     - at most 6 ns
     - 0.757 ns
     - 1.013 ns, ss, 125 C
   * - current
     - at most 600 uA
     - 363.0 uA
     - 373.9 uA, fs, -40 C
   * - nonoverlap
     - at least 0.5 ns
     - 0.696 ns
     - 0.607 ns, sf, 125 C
   * - delay_5v (stretch)
     - at most 6 ns
     - 0.605 ns
     - 0.851 ns, sf, 125 C
   * - current_5v (stretch)
     - at most 600 uA
     - 420.5 uA
     - 433.7 uA, fs, -40 C
   * - nonoverlap_5v (stretch)
     - at least 0.5 ns
     - 0.738 ns
     - 0.688 ns, sf, 125 C

The delay takes a sixth of its limit. At tt and 27 C the strobe buffers take 0.23 ns of it, and the
latch, its output inverters and the SR latch the rest. The negative decisions are the slower ones at
every point at 3.3 V, by up to 21 ps. Of the 363 uA at tt and 27 C, the preamplifier draws 298 uA at
its operating point (``preamp_loop`` on the schematic), which leaves 65 uA for the phase buffers, the
switch gates and the latch. The ``clkbuf`` bench reads 81 uA for these with its own loads. At 5 V the
current is 16 % higher.

The gain from the input to the latch at the strobe is 70.8 at tt and 27 C and 45.3 at sf and 125 C.
The latch was sized for alpha times the preamplifier's least gain at strobe, 0.842 times 49.6, taken by
``preamp_step`` 6.25 ns into compare. The generator's strobe comes 4.65 ns after PHI_SMP instead, and
``preamp_step`` gives 62.8 at sf and 125 C on the schematic (``signoff sim signoff/azcomp.toml
preamp_step --schematic --corner sf --at temp=125``, run outside CI on 155a0d2's cells) against 55.1 (45.3 over alpha 0.822) in the
comparator. If the extracted preamplifier loses the same 12 %, the latch's offset referred to the input
is about 17 % above its share in the budget. The offset bench will show it.

Residual offset
---------------

Auto-zero stores the preamplifier's own offset on Caz, so what is left at the input is the latch's
offset divided by alpha and the gain at strobe, and the mismatch of the charge that the feedback
gates leave on g+ and g- as PHI_AZ falls. ``benches/offset.sp`` finds the trip point of one mismatch
sample by bisection over whole periods with the phase generator. Each step starts from the operating
point in auto-zero, runs slots 0 to 3 of one period and reads OUTP - OUTN 3 ns into slot 3, about
2.6 ns after STROBE at the pin. Ten steps between -8 mV and +8 mV leave a final interval of
15.6 uV, and the figure ``offset_mv`` is its middle, so it lies within 7.8 uV of the trip point.
Every step starts from the same settled auto-zero, so the search sees no memory of earlier decisions.
That memory is held separately by the ``az_recovery`` row of the tran bench.
INP stands an altered difference above INN, so the netlist is read once and the mismatch sample is
held through the search. The bench still reads XMI1's threshold shift at the first and last steps and
withholds the figure if they differ, and it withholds it as well if a step ends undecided. A trip
point beyond +-8 mV reads as the range end and sets ``offset_at_range_end``. One such sample among
40 gives a 3 sigma of at least 3.8 mV, so it fails the row by itself.

The offset rows hold for ideal sources at INP and INN. A source impedance shifts the trip point by the
kick, because INN carries more switch gates than INP. On the kickback row's source of 10 kOhm with
1 pF at each pin, the offset row fails.

The rows hold on the schematic with a margin of five at every point. The table gives the signoff run
of the CI run on commit cae1960, 40 samples at each point, with seeds 1 to 40.

.. list-table::
   :header-rows: 1

   * - row, point
     - mean
     - sigma
     - abs(mean) + 3 sigma, limit 3 mV
   * - offset, tt, -40 C
     - 0.028 mV
     - 0.191 mV
     - 0.601 mV
   * - offset and offset_typical, tt, 27 C
     - 0.017 mV
     - 0.165 mV
     - 0.511 mV
   * - offset, tt, 125 C
     - -0.006 mV
     - 0.182 mV
     - 0.552 mV
   * - offset_corners, ss, 125 C
     - -0.012 mV
     - 0.160 mV
     - 0.492 mV
   * - offset_corners, ff, -40 C
     - 0.032 mV
     - 0.188 mV
     - 0.597 mV

The search had first used ``alterparam`` and ``reset`` at every step and read the outputs 0.5 ns
before STROBE falls. Altering the source and reading 3 ns into slot 3 gave the same trip points for
seeds 3 and 5 at tt and 27 C, in runs outside CI, and took 7.5 and 10.3 s against 11.3 and 11.6 s on
a loaded machine. The decision at 1 mV takes at most 1.01 ns (ss, 125 C, tran bench), and by hand an
input 1 uV from the trip point adds only about half a nanosecond of regeneration.

The prediction adds the latch's sigma from the mismatch tables, divided by alpha and the predicted gain
at strobe (98 uV at tt), and the injection of the feedback gates. Half of each gate device's channel
charge goes to g+ or g-, its threshold sigma from the table moves that charge, and the two sides add
in power over Caz (161 uV). ``floz check`` prints 188 uV against the sigma of the offset_typical
samples of the last signoff run, read from its ``values.csv``, and does not judge it. In the CI run on
commit cae1960 that was 188.3 against 164.7 uV (+14 %). The agreement is partly luck, because the
gain at strobe that the prediction takes (121) is 40 % above the tran bench's (86, its gain to the
latch of 70.8 over alpha 0.820), so the latch's part is predicted low, and the injection part has no
simulation of its own to be held to.

Noise
-----

``benches/noise.sp`` holds floz_azcomp static with its phase pins at DC and takes the noise in two
parts that add in power.

1. In auto-zero the loop of each half samples its noise onto the gate node. A B-source forms the
   gate difference over alpha less the difference of the outer plates, which is the stored charge
   over Caz referred to the input, and ``.noise`` integrates it from 1 MHz to 100 GHz
   (``sampled_uv``).
2. In compare the preamplifier integrates its own noise and that of the input gates until the strobe.
   The gates float in this state, so noiseless 1 nS sources tie each gate to the output of its own
   half for the operating point. They are open above a few hundred Hz. ``.noise`` gives the density
   at op - om, which is referred to the gates through the preamplifier's gain and then to the input
   through alpha, and weighted by sinc^2(pi f T) for the integration time T from PHI_SMP to STROBE
   (4.65 ns). Referred through the input gates' RC as well, the density would rise as f^2 above that
   pole and the integral would grow with its upper frequency (``compare_uv``).

The rows hold on the schematic at every point. The table gives the signoff run of the CI run on
commit cae1960.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt, 27 C
     - worst, where
     - least, where
   * - noise
     - at most 0.5 mV
     - 0.130 mV (sampled 110.7 uV, compare 68.6 uV)
     - 0.166 mV, ff, 125 C
     - 0.105 mV, ss, -40 C
   * - noise_static
     - 0.8 to 1.25
     - 1.008
     - 1.080, ff, -40 C
     - 0.986, ss, 27 C

The noise grows with temperature by about 40 % from -40 C to 125 C, in both parts. The sampled part
is largest at ff, where alpha is lowest (0.81), and the compare part hardly moves with the process.

alpha (``alpha_charge``) is the charge divider Caz/(Caz + Cgate). An AC run in compare gives it with
the outputs held by 1 uF, because in compare the off feedback gates otherwise add the Miller
capacitance of the preamplifier's gain. The lower limit of 1 MHz leaves in some of the flicker noise
that auto-zero at 40 MHz removes, so the figure errs high. The latch's own noise is not simulated. A
latch noise of even 1 mV rms at its input would add 14 to 22 uV at the comparator's input, through the
gain from the input to the latch of 70.8 at tt, 27 C and 45.3 at sf, 125 C (tran bench), which is at
most 3 % of the row's figure in power.

``vn_mv`` is the rms of a trnoise source at the input that would carry the same noise. The static case
of ``noise_static`` runs the compare state for 300 ns with such a source of rms vn and a step of
0.5 ns, and compares the rms of the gate difference with the rms that the gain from ``.noise`` gives
for the source's power density, 2 NT NA^2 sinc^4(pi f NT). ngspice interpolates trnoise linearly, so
its time-averaged rms is 0.816 NA, and the density carries the sinc^4 for that. trnoise does not
repeat between runs, so the ratio moves by a few percent from run to run, and the rms taken on the
transient's own time points reads about 3 % high. The run ends a fifth of a source step past 300 ns and
the rms is taken up to 300 ns, because runs that ended on the source's grid of steps stopped with a
time step too small at three of the 15 points in the CI run on commit b7c6e6e.

The kit's fully-on ``nfet_g5v0d10v5`` reads low in ``.noise``. ``tests/py/test_noise_switches.py``
runs the bench once at tt and 27 C with every gate of ``floz_switches`` replaced by a noisy resistor
of its on-resistance at the bench's operating point (313 Ohm for the input gates and 351 Ohm for the
feedback gates, from the devices' gds). Its sampled part came within 3 % of the kit's (110.7 against
114.1 uV). A run outside CI with the resistors made noiseless read 99.5 uV, so the switches carry
only about a quarter of the sampled power, and their low reading costs little.

The front end against kickback
------------------------------

The kickback row holds each input's disturbance to 5 mV on a source of 10 kOhm with 1 pF at the pin,
1 mV from the trip point. Every charge that a phase edge puts on a pin shows there as about 1 mV per
fC, and the pin takes 10 ns to forget it, so edges less than about 2 ns apart add up. The first
schematic kicked INN by 20.9 to 92.1 mV over the 15 points (CI run on cae1960). Balanced input gates,
dummies on the preamplifier's gates and better matched phase buffers now bring that to 7.2 to 22.1 mV
(CI run on 4d32ccc), and the row stays out of reach for the reasons at the end of this section.

The kick bench
~~~~~~~~~~~~~~

``benches/kick.sp`` feeds each input from its source through 10 kOhm with 1 pF at the pin. INN stays
at mid-supply and INP moves through +1 mV, -1 mV, +100 mV and -100 mV, each held until the pin has
reached its periodic state. The bench runs without mismatch, where the trip point lies 23 uV from zero
(the offset bench with mismatch off at tt and 27 C, a run outside CI), so +-1 mV is 1 mV from the trip
point. Each pin is held at its source for 1 ns after each change of the input, so that the step's own
RC settling does not reach the measured periods. Without that hold, the stand-in of
``tests/py/test_kick_bench.py`` with no kick at all read 1.35 mV at -100 mV.

Each measured period is one comparator cycle, from PHI_SMP falling at the pin to its next fall, and
the bench splits it into three groups of edges, each window running from its first edge to the first
edge of the next group. Every edge time is measured in the run, and a missing edge leaves the figures
that rest on it unprinted.

.. list-table::
   :header-rows: 1

   * - group
     - first edge
     - edges in it
   * - close
     - PHI_SMP falls
     - STROBE falls, PHI_AZ and PHI_AZD rise, the RESET pulse
   * - open
     - PHI_AZ falls
     - PHI_AZD falls, PHI_SMP rises
   * - strobe
     - STROBE rises
     -

``kick_G_X_mv`` is the signed peak of pin X (p or n) minus its source in group G, the one of the two
1 mV signs with the larger magnitude, and ``kick_mv`` the largest magnitude of them. The figures of
each sign are printed too (``kick_G_X_plus_mv`` and ``kick_G_X_minus_mv``).

Causes and hand estimates
~~~~~~~~~~~~~~~~~~~~~~~~~

We take about 2.4 fF/um2 of gate capacitance (the AC gate current of finding E1) and the capacitive
split of a slow edge: a channel that empties over a 0.25 ns edge through a few hundred Ohm leaves its
charge on both sides in proportion to their capacitance. A floating outer plate sees Caz in series
with its gate, about 0.16 pF, against the pin's 1 pF, so about 86 % of an input gate's charge lands on
the pin.

1. Input gates on the pin. In the first design XSA and XDA both joined INN on PHI_AZD, each a 15 um
   nfet and a 30 um pfet. At mid-supply each pfet holds about 27 fC of channel against 16 fC in its
   nfet, and the pfet's overlap is twice the nfet's, so the two gates put about 35 fC on INN as
   PHI_AZD falls. By hand that is 30 mV. The open group read +33.6 mV on INN at tt and 27 C.
2. Gates on g+ and g-. XFP and XFM open on PHI_AZ 0.5 ns before the plates leave INN. Their net
   charge, of the same size as above, divides between g (Cin and Caz in series with the pin, about
   0.7 pF) and the preamplifier's output (about 0.3 pF), so about 70 % stays on the gates, and all
   of that common-mode charge reaches INN through the two capacitors, about 20 mV by hand. XEQ
   does the same at both RESET edges. The compare state then keeps g+ and g- 38 mV above their
   auto-zero level, which auto-zero takes back from INN at its start.
3. The latch's common-mode step. The StrongARM pulls op and om down by about 250 mV when it fires,
   and the latch's reset and the preamplifier's common-mode loop bring them back with a ring of
   about 4 ns. What remains when PHI_AZ rises moves g+ and g- with it, and both capacitors draw that
   charge from INN. 60 mV on both gates is up to 2 Caz times 60 mV, 120 fC, which the pin shares with
   the preamplifier's outputs, so by hand some tens of mV. The close group read -37.1 mV.

Runs with charge-free switches separate the causes. A copy of the switch cell in which every gate was
an ideal switch of 400 Ohm left 18.7 mV at tt and 27 C, all of it in the close group, which is the
third cause alone. With only XFP, XFM and XEQ charge-free the kick read 21.4 mV, and with only the
input gates charge-free 41.3 mV, because their charge had partly cancelled that of the gates on g+
and g-. These runs, like every candidate below, are ``signoff sim`` runs of the kick bench on copies
of the tree whose ``cells/floz_switches.spice`` (or ``benches/phasegen.sp``) was edited by hand,
outside CI. The edited copies are not kept in the repository.

Means simulated
~~~~~~~~~~~~~~~

Each candidate was run on the schematic at all 15 points of the kick bench, and at tt and 27 C and
fs and -40 C (the worst point of the first design) for delay, current and noise. offset_typical is
abs(mean) + 3 sigma of 40 mismatch samples at tt and 27 C.

.. list-table::
   :header-rows: 1

   * - cause, mean
     - kick worst, where (mV)
     - kick tt 27 C, fs -40 C (mV)
     - delay tt, fs (ns)
     - current tt, fs (uA)
     - noise tt, fs (uV)
     - offset_typical (mV)
   * - the first design
     - 92.1, fs -40 C
     - 37.8, 92.1
     - 0.757, 0.654
     - 363.0, 373.9
     - 130.2, 111.1
     - 0.511
   * - 1, input gates of 20 um nfet and 25 um pfet, nearer balance at mid-supply
     - 78.1, fs -40 C
     - 33.4, 78.1
     - 0.752, 0.656
     - 363.7, 374.6
     - 130.2, 111.1
     - 0.621
   * - 1, half-size dummies on the pin side of each input gate, closed by the complements
     - 76.6, fs -40 C
     - 38.9, 76.6
     - 0.757, 0.655
     - 374.6, 385.4
     - 130.2, 111.1
     - 0.526
   * - 1, a- auto-zeroed on INP (the swap)
     - 31.1, fs -40 C
     - 19.2, 31.1
     - 0.734, 0.638
     - 376.0, 392.9
     - 65.1, 55.6
     - 0.256
   * - 2, feedback and equalizing gates of 25 um nfet and 25 um pfet, balanced at VCMI
     - 47.6, sf 125 C
     - 21.7, 43.2
     - 0.757, 0.654
     - 366.8, 377.1
     - 130.4, 111.3
     - 0.520
   * - 2, dummies on g+ and g-, two thirds of the feedback gates and a third of the equalizer a side
     - 45.2, fs -40 C
     - 26.5, 45.2
     - 0.759, 0.656
     - 374.6, 386.4
     - 138.3, 118.0
     - 0.828
   * - 3, STROBE 3 ns wide, ending 3.2 ns before PHI_AZ rises
     - 100.5, fs -40 C
     - 52.9, 100.5
     - 0.758, 0.655
     - 364.0, 374.7
     - 130.2, 111.1
     - 0.506
   * - 3, 20 fF from STB to op and to om
     - 115.0, fs 27 C
     - 85.7, 113.0
     - 0.830, 0.739
     - 369.1, 380.0
     - 130.3, 111.2
     - 0.545

Balancing the devices of a gate works only near the process corner and node voltage it was set at.
The balanced input gates moved the worst from fs to sf and 125 C, and balanced feedback gates, whose
node VCMI runs from 1.40 V (sf, 125 C) to 2.17 V (fs, -40 C), did the same. With tens of ps between a
phase and its complement, one device of a gate releases most of its charge while the other still
joins the pin to its plate (finding K1). Dummies on the pin side did little, because 86 % of the
gate's charge reaches the pin, not half. An early strobe removed most of the third cause with
charge-free switches (18.7 to 9.0 mV at tt and 27 C, 3.6 to 15.8 mV over the 15 points), but with the
real gates it made the first design worse, since the close group had partly cancelled the latch's
step with the gates' charge. The neutralising capacitors made it worse at every point.

Two more candidates came after the table's first rows. The plates can be auto-zeroed on opposite
inputs (a+ on INN, a- on INP) and swapped in compare, so that each input carries one gate of each phase
and the common-mode charge of g+ and g- divides between the two inputs. With the dummies on the gates
this swap read 20.7 mV at the worst point, and the noise and offset halved, since the stored input adds
to the compared one. The other candidate keeps a- on INN and balances the input gates at mid-supply by
the tables, as the next section describes, with the same dummies.

.. list-table::
   :header-rows: 1

   * - candidate
     - kick worst, where (mV)
     - kick tt 27 C, fs -40 C (mV)
     - delay tt, fs (ns)
     - current tt, fs (uA)
     - noise tt, fs (uV)
     - offset_typical (mV)
   * - the swap with the dummies on g+ and g-
     - 20.7, fs -40 C
     - 13.3, 20.7
     - 0.736, 0.640
     - 385.1, 397.6
     - 69.2, 59.0
     - 0.417
   * - the same and STROBE 3 ns wide
     - 18.2, fs -40 C
     - 10.3, 18.2
     - 0.737, 0.641
     - 385.4, 397.7
     - 69.2, 59.0
     - 0.413
   * - input gates of 20 um nfet and 30 um pfet, balanced at mid-supply, with the dummies on g+ and g-
     - 35.2, fs -40 C
     - 22.8, 35.2
     - 0.757, 0.657
     - 377.6, 389.3
     - 138.4, 118.0
     - 0.857

The swap was built first, through ``floz size`` and the layout, in a working tree that was not
committed, and a review of the changed front end
(findings N1 to N4 of ``doc/design_review.rst``) turned it down. With a- on INP the comparator decides
on the sum of the input when PHI_AZ falls and at the strobe, not on the input at the strobe, so an
input that moves between the two instants is decided wrongly (N2). An input that changes during
auto-zero after the RESET pulse puts up to alpha times the full scale across the gates while the loop
slews, which a late step of 1 ns left as 11 mV at the input in the next cycle (N1). Both gates also
swing in every full-scale cycle, which at the 5 V supply of the next release puts 5.9 V across the
gates of the feedback gates and dummies (N4). We kept a- on INN.

Balanced input gates
~~~~~~~~~~~~~~~~~~~~

With a- on INN, balancing the input gates by the tables and adding the dummies on the gates gave the
lowest worst point among the candidates that keep the block's sampling. The dummies' share was set on
the kick bench while the swap was in: two thirds of the feedback gates in whole fingers read 20.7 mV at
the worst point, 0.6 (not whole fingers) 20.0 mV and the whole gate 24.3 mV. With a- on INN only two
thirds was run, alone (45.2 mV) and with the balanced input gates (35.2 mV). Balancing the feedback gates
as well did not help: 20 um nfets under their 30 um pfets with dummies of 15 and 20 um read 40.5 mV,
and without dummies 65.8 mV. Wider pfets on the input gates (35 um) read 42.2 mV and wider nfets
(25 um) 37.5 mV. Feedback gates of 25 um nfet and 25 um pfet read 659 Ohm at ss and 125 C on the
schematic, where the extraction adds about 70 Ohm, which would break the 714 Ohm row of
``switch_ron_feedback``.

The choice
~~~~~~~~~~

We built the input gates balanced at mid-supply and the dummies on g+ and g-. On the schematic with the
buffers then sized for them, they cut the worst kick from 92.1 to 36.5 mV and the kick at tt and 27 C
from 37.8 to 26.3 mV, and kept delay, current, noise, offset and the on-resistance rows. Matching the
phase buffers' paths (see "The phase buffers") then brought the worst to 22.1 mV and tt and 27 C to
10.8 mV. The dummies' closed channels load the gates, so alpha falls from about 0.82 to 0.77 and
the noise and offset rise a little, which the sizer's input gain now counts. The early strobe was left
out. On the first design it made the kick worse, and on the built one too (32.9 against 22.1 mV at
ss and -40 C with STROBE 3 ns wide, in a ``signoff sim`` run of the kick bench outside CI), and it
would change the phase timing, the port table and the delay row's bound (finding K4).

``floz size`` writes both into ``floz_switches`` from ``choose gate_dummy_share 0.67``, the tables and
the on-resistance rows, and sizes the phase buffers for the dummies' gates. The other cells keep their
sizes.

Figures of the chosen front end
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the new schematic in the signoff run of a CI run on commit 4d32ccc (6 cores), against
the first design (CI run on cae1960 for kickback, offset and noise, 155a0d2 for delay, current and
nonoverlap, 8e1ba40 for the other tran rows and the switches). The switches' rows are on the
extracted cell.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - first design, worst
     - new design, worst
   * - kickback
     - at most 5 mV
     - 92.1 mV, fs -40 C
     - 22.1 mV, ss -40 C (10.8 mV at tt 27 C, 7.2 mV at tt 125 C)
   * - kickback_large (stretch)
     - at most 5 mV
     - 122.6 mV, fs -40 C
     - 83.4 mV, fs -40 C
   * - az_recovery
     - at most 100 uV
     - 231.5 uV, ss 125 C
     - 180.7 uV, ss 125 C, missed at 4 points
   * - g_high
     - at most 3.3 V
     - 4.18 V, fs -40 C
     - 4.01 V, fs -40 C
   * - g_low
     - at least 0 V
     - -0.70 V, ff 27 C
     - -0.61 V, ff 27 C
   * - switch_ron_input (extracted)
     - at most 714 Ohm
     - 649 Ohm, ss 125 C
     - 641 Ohm, ss 125 C
   * - switch_ron_feedback (extracted)
     - at most 714 Ohm
     - 641 Ohm, ss 125 C
     - 632 Ohm, ss 125 C
   * - delay
     - at most 6 ns
     - 1.013 ns, ss 125 C
     - 1.016 ns, ss 125 C
   * - current
     - at most 600 uA
     - 373.9 uA, fs -40 C
     - 398.7 uA, fs -40 C
   * - nonoverlap
     - at least 0.5 ns
     - 0.607 ns, sf 125 C
     - 0.611 ns, sf 125 C
   * - az_order
     - at least 0 ns
     - 0.191 ns, ss 125 C
     - 0.206 ns, ff 125 C
   * - noise
     - at most 0.5 mV
     - 0.166 mV, ff 125 C
     - 0.177 mV, ff 125 C
   * - offset
     - within 3 mV
     - 0.601 mV, tt -40 C
     - 0.851 mV, tt 125 C
   * - offset_typical
     - within 3 mV
     - 0.511 mV
     - 0.794 mV

The kick bench's groups at tt and 27 C read -7.6 mV on INN and +3.2 mV on INP in the close group,
+10.8 mV on INN and -2.3 mV on INP in the open group, and under 2 mV in the strobe group. The worst
point moved to -40 C, where the close group carries it (-22.1 mV on INN at ss, -17.7 mV at fs), as
the latch's step does with charge-free gates. The offset grew because the dummies' own mismatch adds
to the charge that the feedback gates leave, and the current because the phase buffers now also drive
the dummies' gates.

The stretch row ``kickback_large`` fell from 122.6 to 83.4 mV at its worst point. At 100 mV of input,
a+ moves by the input difference every cycle and draws Cs times 100 mV from INP, about 20 fC with
Cs = Caz Cgate/(Caz + Cgate) near 0.2 pF, which none of the means changes. The rest is the same gate
charge as at 1 mV, which the balanced input gates and the dummies cut.

The causes in the built front end
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Copies of the built switch cell with some gates made charge-free separate the causes again, in
``signoff sim`` runs of the kick bench at tt and 27 C outside CI. The table gives INN's signed peaks.

.. list-table::
   :header-rows: 1

   * - switch cell
     - close group (mV)
     - open group (mV)
   * - as built
     - -7.6
     - +10.8
   * - feedback and equalizing gates charge-free, no dummies
     - -15.4
     - +8.2
   * - input gates charge-free
     - -9.5
     - +11.1
   * - every gate charge-free
     - -18.4
     - +2.8

The latch's step (the last row) is the largest part of the close group, and the input gates and the
gates on g+ and g- each move the open group by 5 to 8 mV, in directions that do not simply add. The
tables' static balance puts the input gates at -4.2 fC, slightly nfet-heavy, while the runs put
their part of the open group at +5.4 mV. A phase and its complement are some tens of ps apart, and
over a 0.25 ns edge the split of a gate's charge moves with that, so a prediction of the kickback by
cause needs those dynamics and is not built yet (``floz:predict:kickback`` in ``signoff/pending``).
The skew matters: the fanout change of the phase buffers (see "The phase buffers"), which brought the
worst phase-to-complement skew of the extracted buffers from 121.5 to 50.8 ps, took the kick on the
schematic at tt and 27 C from 26.3 to 10.8 mV and the worst from 36.5 to 22.1 mV.

Three attempts and what is left
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The row stays pending. The three recorded attempts are the balanced gates (47.6 mV at best over the 15
points with the first topology), the dummies, the early strobe and the neutralising capacitors
(45.2 mV at best), and the balanced input gates with the dummies on the gates (35.2 mV, and 22.1 mV as
built with the matched buffers). The swap reached 20.7 mV with the former buffers and was turned down
for the reasons above.

What is left is the input gates' charge, which the dummies cannot reach because it lands on the pin
itself, and the latch's common-mode step. The probe with every gate of the first design's switch cell
charge-free left 8.9 to 21.4 mV over the 15 points from the latch's step alone. Each input gate must meet 714 Ohm from 0 V to the
supply (the ``switch_ron_input`` row, from seven time constants of 1 pF in the auto-zero time), which
takes 20 um of nfet and 30 um of pfet at L 0.5 um, each coupling about 55 fC into the pin's node over
its gate swing. The row asks for under 5 fC a group, so the charge that reaches a pin must cancel to a
few percent at every corner and temperature, while the split of a gate's charge and the skew of its
phases move with both. Getting there needs either less gate charge on the pins, which the on-resistance rows forbid at
this Caz, or a front end whose pins see no switch at all, such as an auto-zeroed input buffer with its
own noise, current and input range to pay for, together with a latch whose step does not reach the
preamplifier's outputs.

Rows of the cells
-----------------

Every row of the cells is binding. The rows of the latch, the switches and the phase buffers are
measured on their extracted netlists, as the next section gives. A row of a cell with no layout yet,
the capacitors or the top, fails in signoff ("no layout yet") and stands in ``signoff/pending`` as
``azcomp:spec:ROW``, which the locked list takes as a narrowing of ``azcomp:spec``. Where the schematic
misses too, ``azcomp:spec:ROW/schematic`` stands beside it. Until the layout of the latch and its
neighbours, these rows were stretch rows on the schematic, because a binding row of an undrawn cell
was thought to be refused by the lock. Each limit comes from the budget under "The comparator".

The table gives every row of the cells on the schematic from the signoff run of the CI run on commit
155a0d2, at the five corners and three temperatures. ``latch_offset`` is the sigma of 40 mismatch
samples at tt and 27 C only. The rows of the top, ``az_recovery`` to ``az_order``, take their figures
from ``benches/tran.sp``.

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - tt, 27 C
     - worst, where
     - result
   * - switch_ron_input
     - at most 714 Ohm
     - 469 Ohm
     - 572 Ohm, ss, 125 C
     - met
   * - switch_ron_feedback
     - at most 714 Ohm
     - 469 Ohm
     - 572 Ohm, ss, 125 C
     - met
   * - caz
     - 0.52 to 2.53 pF
     - 1.000 pF
     - 0.875 pF, ff (1.134 pF at ss)
     - met
   * - clkbuf_edge
     - at most 0.5 ns
     - 0.252 ns
     - 0.317 ns, ss, 125 C
     - met
   * - clkbuf_skew
     - at most 100 ps
     - 35.5 ps
     - 39.2 ps, fs, 125 C
     - met
   * - reset_pulse
     - 0.3 to 2 ns
     - 0.643 ns
     - 0.504 ns, ff, -40 C
     - met
   * - reset_skew
     - at most 100 ps
     - 61.3 ps
     - 74.8 ps, ss, 125 C
     - met
   * - clkbuf_current
     - at most 130 uA
     - 80.9 uA
     - 87.3 uA, ff, 125 C
     - met
   * - az_recovery
     - at most 100 uV
     - 68.7 uV
     - 232 uV, ss, 125 C
     - missed at four points
   * - g_high
     - at most 3.3 V
     - 3.99 V
     - 4.18 V, fs, -40 C
     - missed at every point
   * - g_low
     - at least 0 V
     - -0.60 V
     - -0.70 V, ff, 27 C
     - missed at every point
   * - cycle_decisions
     - 0
     - 0
     - 0
     - met
   * - az_order
     - at least 0 ns
     - 0.261 ns
     - 0.191 ns, ss, 125 C
     - met
   * - latch_tau
     - at most 650 ps
     - 51.3 ps
     - 68.4 ps, ss, 125 C
     - met
   * - latch_delay
     - at most 3 ns
     - 0.590 ns
     - 0.770 ns, ss, 125 C
     - met
   * - latch_offset
     - sigma at most 10.4 mV
     - 9.68 mV
     - 9.68 mV, tt, 27 C
     - met

g+ and g- leave the rails after a full-scale compare at every point, as case C2 expected. The
gp_high_v and gp_low_v figures of ``tran`` are held to the rails by the rows ``g_high`` and
``g_low``, which the equalizing gate does not meet, since it acts only once PHI_AZ has begun.
``az_recovery`` misses its 100 uV at 125 C at tt (123 uV), ss (232 uV), sf (132 uV) and fs (124 uV).
It meets it at ff and 125 C (73 uV) and at every corner at -40 C and 27 C. With the pulse sources of
the former six-cycle bench, whose edges took 0.1 ns and whose STROBE fell 1.25 ns before PHI_SMP, the
worst was 199 uV. We have not traced which of the differences adds the 33 uV. The equalizing pulse and the common-mode recovery after a
full-scale input are the open part of case C2. ``caz`` reads the same at
the three temperatures of a corner, 0.875 pF at ff, 1.134 pF at ss and 1.000 pF at the other three.

Layout of the latch, the switches and the phase buffers
-------------------------------------------------------

Every cell generator sources ``layout/floz_layout.tcl``, which holds what the cells share: device
units from the kit's generators, metal2 straps over the contacts and gates, row and column plans,
tap rings and lines, the router (a metal3 drop from each strap to a metal4 trunk of its net), mirror
images of units and routes, port labels and the GDS. A generator keeps only its cell's floorplan and
routing order. ``floz_preamp.tcl`` went from 1163 to 220 lines, and a KLayout XOR of its GDS before
and after the move was empty on every layer, with the same eight labels. Three routing jobs came with
the new cells. A ``symmetric`` job routes a net that is its own image (STROBE, TAIL and the supplies
of the latch) with every drop's image on the same trunk. A ``pair`` job with shifts lets the image's
trunk run at another height, because two nets that both cross the axis cannot be exact images, as
their trunks would meet on it. An ``alike`` job routes two nets whose straps are near images but not
exact ones, as in the phase buffers. ``tests/tcl/layout.test`` holds the pair placer to its finger
patterns, refuses a wrong finger count, a pitch off the grid and a pair whose devices are not images,
and checks the split about the axis and the distance kept between net groups, the larger one in both
orders.

.. list-table::
   :header-rows: 1

   * - cell
     - size
     - area
   * - floz_preamp
     - 35.07 x 95.31 um
     - 3343 um2
   * - floz_latch
     - 62.17 x 41.99 um
     - 2611 um2
   * - floz_switches
     - 69.87 x 21.85 um
     - 1527 um2
   * - floz_clkbuf
     - 54.97 x 24.98 um
     - 1373 um2

The four cells take 8853 um2 of the 15000 um2 that the area row allows the whole block, which still
has the capacitors, the wiring between the cells and the guard ring to come. The switches grew by the
four columns of their dummies (1175 um2 before), and the buffers were redrawn for their new sizes
(1485 um2 before).

The latch
~~~~~~~~~

The latch is drawn as a left half and its mirror image about a vertical axis, with the nets of each
pair swapped (INP and INN, XP and XN, LP and LN, LNI and LPI, LNB and LPB, OUTP and OUTN, S1 and S2).
From the bottom, the tail XMT stands on the axis in four fingers of 3.4 um. The input pair follows,
one finger of 3.4 um of each device in each half on a shared TAIL contact, so that the row reads
A B A B, interdigitated, with a VSS dummy at each end. A p-tap line runs above it, for Magic's
latch-up rule. The cross-coupled nmos come next, each device split in two 1.5 um halves in the same
A B A B order between VSS dummies, with the first buffer nmos at the row ends. Inside the n-well, the
cross-coupled pmos share a VDD contact in the same pattern between VDD dummies, with the reset
devices and the first buffer pmos beside them, and a second row holds the second buffers and the
NAND pmos. The NAND nmos stand above the well. Each inverter's nmos and pmos thus sit on either side
of a well edge.

Every pair of nets is routed as images. XP and XN, LP and LN, and the other pairs cross the axis,
so their trunks run one or two tracks apart and only their drops are exact images. STROBE, TAIL, VDD
and VSS are routed as their own images. The figures of this paragraph up to the CI run come from
``signoff sim`` runs of ``benches/latch.sp`` at tt and 27 C on intermediate draws, which are not kept.
The first draw routed these four freely, and its extracted latch decided the same way at +60 and
-60 mV, out of the bisection's range. With STROBE symmetric the offset read 43.8 mV, and LN then carried 2.2 fF more to VDD than LP. Scaling that
capacitance down alone moved the offset to 15.1 mV, so the latch's regeneration nodes are sensitive
to about 13 mV a femtofarad. With all four symmetric the offset reads -4.30 to -0.01 mV over the
15 points of the CI run on commit 8e1ba40, and its 40 samples have a mean of -3.50 mV. The row ``latch_offset`` holds the sigma of the 40 samples,
which does not see this mean. The top's offset rows will, divided by the preamplifier's gain at
strobe. The straps of the pair halves and of the reset devices reach 1.4 and 2.0 um past their
units, because these narrow units carry five and three nets.

The latch is extracted without resistance (``parasitics = "c"`` in ``signoff/azcomp.toml``). One
``signoff sim`` run of ``benches/latch.sp`` at tt and 27 C on the committed draw took 76 s on the RC
netlist and 12 s on the C-only one, with
a time constant of 138.1 against 132.5 ps, a delay of 1.401 against 1.332 ns and an offset of -3.32
against -2.92 mV. The row needs 55 runs.

The switches
~~~~~~~~~~~~

Each transmission gate's nmos stands under its pmos, with straps as wide as the pmos, so that the two
halves of a gate drop to the same trunks. From the left, the row holds XSS, XSA, the dummy XGPF, the
feedback gate XFP, the equalizer in two halves with the equalizer's dummies between them, XFM, XGMF,
XDA and XDS. The dummy side (XDA and XDS) is the exact image of
the signal side, with the same devices at mirrored places and the same strap heights, and only its
PHI_SMP gate's source goes to INN where the signal side's goes to INP. AP and AM, and OM and OP, are
routed as exact images. The feedback gates put g+ and g- on the strap away from their PHI_AZ gate
strap. The equalizer is split about the axis into two images with g+ and g- swapped, so that GP and
GM route as images as well, their trunks one track apart. Its nmos keeps three fingers in each half at
2.5 um. In the extracted netlist of the clock-buffer bench's runs in the CI run on commit 8e1ba40, GP
carried 28.1 fF of wiring and GM 27.8 fF, and AP 25.8 fF against 25.7 fF on AM.

Each feedback dummy stands beside its feedback gate with its g strap in the lower slot, joined in
metal2 to the gate's strap, so that only its phase gate needs a drop of its own. The equalizer's
dummies stand between the equalizer's halves, whose RESET and RESET_B gate straps are joined across
them. That moves the reset drops out of the equalizer's halves, which are too narrow to hold a g+ or
g- drop 3 um from a reset drop. The nmos dummies of the equalizer are drawn as two 2.5 um fingers, to
the equalizer's height. The router takes columns from a strap's ends inwards, so the generator gives
RESET_B, RESET, GP and GM windows of their own (``drop_window``), and a strap slot that a unit leaves
empty lets a dummy's strap line up with its neighbour's (``strap_centers``). In a signoff pex run of the redrawn cell
outside CI, GP and GM carry 37.9 fF of wiring each, 3.2 fF of it from PHI_AZ and 3.0 fF from PHI_AZ_B
on both sides, against 1.2 to 1.5 fF before, because the phase lines now reach the dummies. AP and AM
carry 28.3 and 28.1 fF.

GP and GM keep 3.0 um on metal3 and metal4 from every phase line (``keep_apart``), the most that
routes, since one feedback unit holds a GP drop and a PHI_AZ drop. Closer approaches remain where the
devices set them. Inside the equalizer the GP and GM straps sit 0.14 um from the RESET strap
(0.185 um from RESET_B in the pmos), at the ends of the equalizer's pmos straps they come within
0.44 um of the neighbouring PHI_AZ_B strap, and each of their drops crosses the PHI_AZ, PHI_AZD and
PHI_SMP trunks once. The same holds for GP and GM alike, and each sees 1.2 fF from PHI_AZ in a
signoff pex run of the committed draw. The distances were read off the generator's shapes.

In ``signoff sim`` runs at tt and 27 C, the extracted switches, with their resistor network, took 139 s
a run of ``benches/switches.sp`` at
its former steps of 0.2 % of the supply and 5 mV, so the bench now sweeps in steps of 2 % and 50 mV
(19 s a run). The worst on-resistance at tt and 27 C moved by 0.2 %. The wiring adds about 76 Ohm to
each gate's 469 Ohm at tt and 27 C.

The phase buffers
~~~~~~~~~~~~~~~~~

The buffers are drawn in two tiers of one frame. The lower tier holds the slices of PHI_AZ, PHI_AZD
and PHI_SMP side by side, nmos below the well and pmos in it, each slice ordered inverter 2, inverter
1, gate and inverter 3. The upper tier holds the strobe buffer, the delay chain and the reset slice,
pmos in the well and nmos above it, centred on the NAND. Each device sits in a slot of a fixed width,
and a slot and its image in a slice have one width, so that the straps of the true and complement
paths sit at mirrored places although their devices differ. The third inverters (8.6 um and 4.3 um)
are drawn in two fingers each. Each phase and its complement are routed as an ``alike`` pair with
their trunks at one height, the complement's drops at the free columns nearest the true path's
images. The generator prints the metal3 and metal4 length of each pair.

.. list-table::
   :header-rows: 1

   * - nets
     - true, complement
   * - AZ, AZ_B and SMP, SMP_B and RESET_B, RESET
     - 6.5 um, 6.5 um
   * - AZD, AZD_B
     - 7.8 um, 7.8 um
   * - AZ_N, AZ_B_N and the same of AZD and SMP
     - 11.2 um, 12.9 um
   * - RESET_M, RESET_T
     - 11.2 um, 12.6 um

Rows after extraction
~~~~~~~~~~~~~~~~~~~~~

The table gives the worst figure of each row on the schematic, from the CI run on commit 155a0d2, and
on the extracted netlists, from the signoff run of the CI run on commit 8e1ba40, at the five corners
and three temperatures (``latch_offset``: sigma of 40 samples at tt and 27 C).

.. list-table::
   :header-rows: 1

   * - row
     - limit
     - schematic, worst
     - extracted, worst
     - result
   * - latch_tau
     - at most 650 ps
     - 68.4 ps, ss, 125 C
     - 178.4 ps, ss, 125 C
     - met
   * - latch_delay
     - at most 3 ns
     - 0.770 ns, ss, 125 C
     - 1.753 ns, ss, 125 C
     - met
   * - latch_offset
     - sigma at most 10.4 mV
     - 9.68 mV
     - 9.25 mV (mean -3.50 mV)
     - met
   * - switch_ron_input
     - at most 714 Ohm
     - 572 Ohm, ss, 125 C
     - 649 Ohm, ss, 125 C
     - met
   * - switch_ron_feedback
     - at most 714 Ohm
     - 572 Ohm, ss, 125 C
     - 641 Ohm, ss, 125 C
     - met
   * - clkbuf_edge
     - at most 0.5 ns
     - 0.317 ns, ss, 125 C
     - 0.674 ns, ss, 125 C
     - missed at 12 points
   * - clkbuf_skew
     - at most 100 ps
     - 39.2 ps, fs, 125 C
     - 79.8 ps, fs, 125 C
     - met
   * - reset_pulse
     - 0.3 to 2 ns
     - 0.504 ns, ff, -40 C
     - 0.844 ns, ff, -40 C (1.410 ns at ss, 125 C)
     - met
   * - reset_skew
     - at most 100 ps
     - 74.8 ps, ss, 125 C
     - 101.4 ps, fs, 125 C
     - missed at 2 points
   * - clkbuf_current
     - at most 130 uA
     - 87.3 uA, ff, 125 C
     - 138.5 uA, ff, 125 C
     - missed at 6 points

The three misses are in the buffers and come from the wiring. The slowest edge is STB's rise at the
latch, 0.546 ns at tt and 27 C, where the schematic's slowest edge was 0.252 ns. The latch's STROBE net carries
26 fF of wiring and each phase line of the switches 12 to 19 fF, where the sizing allows 10 fF a
net (``clock_wiring`` in ``specs/azcomp.tcl``). The same wiring raises the buffers' current. The
reset skew misses at fs and ss at 125 C, where the first stage of RESET_B, a 1 um and 2 um inverter,
drives about 5.5 fF of wiring more slowly than the always-on gate of the RESET path, about 2 fF of it
inside the kit's device cells. On an earlier draw, removing RESET_M's extracted capacitance alone cut the skew at ss
and 125 C to 17 ps. Thinner straps, narrower slots and tighter rings moved it from 116 to 110 ps on
that draw. The fix is in the sizing, with the wiring of the drawn cells in the loads, which the
sizing from the limits is to take up. Drawing the tail of the latch in a row of its own, in place of
a column that stretched its straps across the cell, cut STROBE's wiring from 30.1 to 26.3 fF and
STB's rise at tt and 27 C from 585 to 546 ps. Both pairs of figures come from ``signoff sim`` runs of the clock-buffer bench at tt and 27 C before and after that change.

After the CI run on commit 8e1ba40, ``benches/clkbuf.sp`` went from a 10 ps to a 50 ps step and
``benches/switches.sp`` to steps of 2 % of the supply and 50 mV, to bring the CI run back inside its
hour. In ``signoff sim`` runs at tt and 27 C on the extracted cells the slowest edge moved from
0.5458 to 0.5492 ns and the skew from 65.36 to 63.71 ps. One run of the clock-buffer bench took 60 s
alone on one core, where its runs in the CI run on commit 8e1ba40 took 137 s on average. The worst on-resistances moved from 545.9 to 544.9 Ohm and from 534.4 to
533.9 Ohm.

Sizing
------

The engine is the Tcl command ``floz`` with its parts in ``lib/floz/``. It reads the spec file,
builds the tables, sizes the cells, predicts their figures and writes the netlists. ``floz check`` then
holds the prediction to ngspice.

The spec file
~~~~~~~~~~~~~

``specs/azcomp.tcl`` is Tcl, read command by command in a safe interpreter that knows only ``block``,
``supply``, ``clock``, ``temps``, ``corners``, ``limit`` and ``choose``. Its limits equal the locked
table in ``signoff/azcomp.limits.toml``, which ``tests/tcl/spec.test`` reads to compare them. The
``choose`` lines are the designer's choices, each with its unit. The table lists them in the groups
of the file.

.. list-table::
   :header-rows: 1

   * - group
     - knob
     - value
     - meaning
   * - Auto-zero capacitor and input attenuation
     - ``caz``
     - 1 pF
     - Caz of each side to start from, grown in 0.25 pF steps while alpha or the noise needs more
   * -
     - ``alpha_min``
     - 0.7
     - least attenuation Caz/(Caz + Cin + wiring)
   * -
     - ``input_wiring``
     - 20 fF
     - wiring on each gate node, counted in alpha and the noise
   * -
     - ``mim_low``
     - 0.89
     - MIM capacitance at the kit's low corner over the nominal one (1.78 against 2.0 fF/um2)
   * -
     - ``noise_share``
     - 0.5
     - share of the 0.5 mV noise limit left to the sampled and amplifier noise at 125 C
   * - Input pair
     - ``tail_current``
     - 200 uA
     - tail current of the preamplifier
   * -
     - ``input_length``
     - 0.5 um
     - length of the input pair, the cascodes, the upper diodes of both bias stacks and the phase
       buffers' devices
   * -
     - ``input_gm_over_id``
     - 17
     - gm/ID of the input pair to start from, lowered a step at a time while alpha is short
   * -
     - ``input_vds``
     - 0.35 V
     - drain-source voltage of the input pair, which places the cascode node above the tail node
   * - Cascodes and loads
     - ``nmos_cascode_gm_over_id``
     - 14
     - gm/ID of the NMOS cascodes
   * -
     - ``pmos_cascode_gm_over_id``
     - 8
     - gm/ID of the PMOS cascodes
   * -
     - ``load_length``
     - 1 um
     - length of the PMOS loads and the CMFB diode
   * -
     - ``load_gm_over_id``
     - 5.5
     - gm/ID of the PMOS loads
   * -
     - ``load_vsd``
     - 0.75 V
     - source-drain voltage of the loads
   * - Common mode and bias
     - ``vcm_target``
     - 1.85 V
     - common mode in auto-zero (VCMI) that the sizing aims at
   * -
     - ``cmfb_tail_current``
     - 20 uA
     - tail current of each CMFB pair
   * -
     - ``cmfb_gm_over_id``
     - 8
     - gm/ID of the CMFB pairs
   * -
     - ``bias_current``
     - 10 uA
     - IBIAS and the current of each bias branch
   * -
     - ``bias_length``
     - 1 um
     - length of the tail, the CMFB pairs and tails, the CM reference's lower diode and the bias mirrors
   * -
     - ``bias_gm_over_id``
     - 9
     - gm/ID of the IBIAS diode and the PMOS bias diode
   * - Layout and load
     - ``finger_width``
     - 10 um
     - finger width aimed at, twice that for the input pair
   * -
     - ``latch_load``
     - 30 fF
     - latch input on each output, in the predicted unity-gain frequency
   * - Latch
     - ``gain_strobe_least``
     - 49.6
     - the preamplifier's least gain at strobe over the corners (sf, 125 C, extracted)
   * -
     - ``latch_offset_share``
     - 0.25
     - the latch's share of the 3 mV offset limit
   * -
     - ``latch_pair_fraction``
     - 0.5
     - the input pair's part of that share, in power
   * -
     - ``latch_cross_fraction``
     - 0.4
     - the cross-coupled nmos pair's part, in power
   * -
     - ``latch_cross_sensitivity``
     - 0.59
     - trip-point shift per volt of threshold shift of a cross-coupled nmos
   * -
     - ``latch_pmos_sensitivity``
     - 0.18
     - the same for a cross-coupled pmos
   * -
     - ``latch_length``
     - 0.5 um
     - length of every latch device
   * -
     - ``latch_gm_over_id``
     - 10
     - gm/ID at which the mismatch table is read
   * -
     - ``latch_tau``
     - 150 ps
     - regeneration time constant aimed at
   * -
     - ``latch_pmos_ratio``
     - 2
     - pmos width over nmos width in the cross-coupled pairs and the inverters
   * -
     - ``latch_tail_ratio``
     - 2
     - tail width over the width of one input device
   * -
     - ``latch_reset_width``
     - 1 um
     - width of the four reset pfets
   * -
     - ``sr_width``
     - 1 um
     - nfet width of the inverters and pfet width of the NAND gates, whose nfet stacks are twice as wide
   * -
     - ``latch_wiring``
     - 5 fF
     - wiring on each regeneration node
   * - Switches
     - ``az_time``
     - 10 ns
     - auto-zero time in which Caz must settle through the gates
   * -
     - ``settle_constants``
     - 7
     - time constants of the gates and Caz that must fit in az_time
   * -
     - ``input_switch_share``
     - 0.5
     - the input gate's share of the total on-resistance
   * -
     - ``switch_pmos_ratio``
     - 2
     - pfet width over nfet width in every gate
   * -
     - ``vcmi_low``
     - 1.3 V
     - lower end of the range over which the feedback gates are judged
   * -
     - ``vcmi_high``
     - 2.4 V
     - upper end of that range
   * - Capacitors
     - ``caz_units``
     - 4
     - square MIM units on each side
   * -
     - ``mim_least_side``
     - 2 um
     - smallest unit side that the layout draws
   * -
     - ``mim_most_side``
     - 30 um
     - largest unit side that the layout draws
   * -
     - ``preamp_ugf_least``
     - 101 MHz
     - least unity-gain frequency of the auto-zero loop, which sets the largest Caz
   * - Phase buffers
     - ``edge_time``
     - 300 ps
     - 10 to 90 % edge aimed at on each buffered net
   * -
     - ``fanout``
     - 4
     - driver width over the width of the stage before it
   * -
     - ``buffer_pmos_ratio``
     - 2
     - pfet width over nfet width
   * -
     - ``clock_wiring``
     - 10 fF
     - wiring on each buffered net
   * -
     - ``reset_stages``
     - 3
     - inverters in the delay chain of RESET, an odd number
   * -
     - ``reset_length``
     - 1 um
     - length of those inverters

A spec file that calls anything else, a missing or repeated key, a wrong unit or a garbled line is
refused with its file and line, and nothing is written.

The tables
~~~~~~~~~~

``floz tables`` sweeps both devices at tt, ss and ff and 27 C, each in its own ngspice run with the
models loaded through the section's ``.include`` lines and the start-up lines that signoff writes
(``ngbehavior=hsa`` among them, see E3 of ``doc/design_review.rst``). The main table holds id, gm,
gds, gmbs, vth, vdsat, cgg, cgs, cgd and cdd per micron of width at a reference finger of 10 um, for L
of 0.5, 0.6, 0.8, 1, 1.5, 2 and 4 um, VDS from 0.05 to 3.3 V on 11 values, VSB from 0 to 1.5 V in
0.25 V steps and VGS from 0 to 3.3 V in 25 mV steps. The capacitances include the overlap parts,
which the operating point's own cgg leaves out (E1). A width table gives, for finger widths of 1 to
30 um, the ratio of each quantity to the reference finger, because a narrow pfet carries up to twice
the current per micron of a 10 um one (E5). A lookup interpolates id, gm, gds and gmbs in their
logarithm and the rest linearly, multiplies by the width ratio, and refuses a point outside the grid.

The noise table holds the thermal noise factor gamma = S_thermal/(4kT gm) and the flicker share of
the drain noise at 100 MHz, from a ``.noise`` run per VGS step, at VDS 0.3, 0.4, 0.8 and 1.65 V and VSB
0, 0.5, 1 and 1.5 V. The mismatch table holds the sigma of the VGS difference of 40 matched pairs per
device, L and gm/ID at equal current, with fixed seeds. Each file's header names the model files'
checksums, the start-up lines and the sweep, and a table is rebuilt only when they change. A cold
build took 189 s on two cores in the test run of commit 1d03cf3 (see "Run time"), before the switch and
junction tables were added.

Two more tables serve the cells around the preamplifier. The switch table holds the on-conductance
id/VDS of a 5 um finger at L 0.5 um and VDS 0.05 V, for VGS and VSB from 0 to 3.3 V in 0.1 V steps, and
a lookup interpolates it in its logarithm. The junction table holds the drain junction per um of finger
width for fingers of 1, 2, 5 and 10 um, at reverse biases from 0 to 3.3 V in 0.3 V steps. Each entry is
the drain capacitance at 10 MHz of a device with the drain's AD and PD less that of the same device with
AD = 0 and PD = w, and it must agree with the difference of the operating point's capbd within 0.5 %.
The cards give every drain a gate-edge sidewall whatever AD and PD say, and the sweep tables' cdd leaves
it out as well, so the gate edge has its own column. The bare device takes PD = w rather than 0, because
with PD = 0 the cards' permod 1 gives a negative sidewall that BSIM4 adds in at exactly zero bias.

``tests/py/test_tables.py`` holds the tables to other calculations. The figures below are from a run
of it on commit 4e786cc, and every test run prints them again. One lookup equals scipy's
interpolation of the same file to 1e-9. gm/ID at the weak-inversion end of the nfet at L 4 um reads
33.86 against 1/(n UT) = 34.05 with n = 1.1355 from the model card. One mismatch sigma (nfet, L 0.5 um,
gm/ID 14) reads 6.05 mV against 5.58 mV from a separate run with another seed and equal-VGS pairs. The
total gate capacitance reads 1.455 fF/um against 1.450 fF/um from an AC gate current. At six operating
points of the preamplifier's kind the table's VGS for the simulated current is within 1.8 mV of
ngspice, and the ss table is 36 to 67 mV away at the same points. The seventh, the pfet bias diode at
L 2 um with a 1.1 um finger, is 11.2 mV off and stays in the tests as a listed miss. The noise factor
at the input pair's bias reads 1.060 against 1.093 from a direct ``.noise`` run.

The figures of the two new tables come from a run of
``python3 -m pytest tests/py/test_tables.py -k "switch or junction"`` on the tree of commit 8a0fd83.
The switch table's conductance is held within 2 % of the operating point of a 5 um device at VDS
0.05 V. It equals it for the nfet at VGS 3.3 V and VSB 0, and it is 0.55 % low for the nfet and 1.17 %
low for the pfet at VGS and VSB 1.65 V. The junction column is held within 3 % of the same difference
taken from an AC run at 1 MHz. It is within 0.1 % for 5 um fingers of both devices at 1.65 V and for a
1 um nfet finger at 0 V. With AD = PD = 0 as the bare device, that last point would read 0.463 fF/um
against 0.377 fF/um. At 0 V the nfet's column is within 0.2 % of the card's cjs and cjsws (0.3369
against 0.3375 fF/um for a 5 um finger), and its gate edge equals the card's cjswgs, 0.0548 fF/um.

The procedure
~~~~~~~~~~~~~

``floz size`` works at tt and 27 C, on the tt tables. The figures in the steps come from the sizing
that ``floz check`` ran first on commit 8a0fd83.

1. The input pair takes half the tail current at ``input_gm_over_id``. Its VGS sets the tail node
   below VCMI, and the body bias that follows changes the VGS again, so the two are solved together.
   The width is rounded to a multiple of four fingers on a 0.1 um step, and the table is read again
   with the rounded finger width. Cin is cgg plus cgd times the gain to the cascode node,
   gm1/(gm3 + gmb3), and alpha = Caz/(Caz + Cin + wiring). If alpha is below 0.7 the pair's gm/ID is
   lowered by one step, and after ten steps Caz grows by 0.25 pF. Here the first attempt gave alpha
   0.842 with a pair of 4 x 23 um and Cin 168 fF, so Caz stays at 1 pF.
2. The NMOS cascodes stand on the cascode node, 0.35 V above the tail node, at gm/ID 14. The loads
   take 0.75 V at gm/ID 5.5, and the PMOS cascodes the rest of the headroom at gm/ID 8.
3. The tail is 20 times the IBIAS diode, sized at gm/ID 9. The CMFB pairs are at gm/ID 8 with their
   20 uA tails (see "Common-mode loop"), and the CMFB diode has the loads' current density at a fifth
   of their current.
4. The bias stacks are sized for the node voltages above, as described under "Bias and common mode".
   The PMOS cascode bias diode takes the shortest table length that keeps it at least 1 um wide.
5. With all widths fixed, the operating point in auto-zero is solved again on the tables, with the
   currents that the mirrors really give and the CMFB split between its two sides. Each device's
   predicted VGS, gm and current come from this pass.
6. The noise budget is checked at 125 C with the MIM capacitance at its low corner. The sampled part
   2 kT (Caz + Cin + wiring)/Caz^2 and the amplifier's white noise, sampled twice over a bandwidth of
   pi/2 times the unity-gain frequency, give 192.8 uV against the preamplifier's share of 250 uV. A
   larger total would grow Caz in 0.25 pF steps. The 27 C tables are used at 125 C, so gm is taken
   too high there, and the noise row of the comparator will settle the figure.
7. The latch, the switches, the capacitors and the phase buffers follow, as described in their
   sections. The latch takes alpha from step 1, the switches and capacitors take Caz, and the phase
   buffers take the gate loads of the sized switches and latch. The range of Caz in the budget, 0.513
   to 2.532 pF, comes from the predicted Cin, gm and output node.

The predicted figures go to ``build/azcomp/predicted.tcl``. The DC gain is gm1 Rout, with Rout the
parallel of (1 + (gm3 + gmb3)/gds3)/gds1 + 1/gds3 and the same for the PMOS side. The unity-gain
frequency is gm1/(2 pi CL), with CL the sum of Caz, Cin, the wiring and the output node (latch load,
cdd of both cascodes and the CMFB gate). The noise density is
sqrt(2 x 4kT (gamma1/gm1 + gamma5 gm5/gm1^2)) with each gamma at its device's VDS and VSB and divided by
one minus the flicker share, so that it is the density at 100 MHz. The settling figure is the linear
estimate ln(1000)/(2 pi UGF).

The prediction check
~~~~~~~~~~~~~~~~~~~~

``floz check specs/azcomp.tcl`` sizes again and simulates the generated netlists at tt and 27 C. For
the preamplifier it runs ``preamp_loop``, ``preamp_step``, ``preamp_noise`` and an operating-point deck
of every device. For the other cells it runs ``latch``, ``switches``, ``caps``, ``clkbuf`` and
``tran`` once each, and the latch bench again with 40 mismatch samples (seeds 1 to 40). A figure
more than 25 % off, or a device outside its bands, fails with "prediction off". The figures below come
from the run of ``floz check`` in the CI run on commit 155a0d2.

.. list-table::
   :header-rows: 1

   * - figure
     - predicted
     - simulated
     - error
   * - gm of one input device (mS)
     - 1.762
     - 1.776
     - -0.8 %
   * - Cin (fF)
     - 167.6
     - 166.9
     - +0.4 %
   * - alpha
     - 0.8421
     - 0.8426
     - -0.1 %
   * - DC gain (V/V)
     - 444
     - 431
     - +2.9 %
   * - unity-gain frequency (MHz)
     - 225.2
     - 216.7
     - +3.9 %
   * - noise density at 100 MHz (nV/rtHz)
     - 4.86
     - 4.98
     - -2.3 %
   * - supply current (uA)
     - 298.3
     - 297.9
     - +0.1 %

The simulated alpha in this table is Caz/(Caz + Cin + wiring) with the simulated Cin and the predicted
Caz and wiring. The settling is not predicted within 25 %. The linear estimate of 4.9 ns is a bound, and
the bench reads 1.3 ns, because the charge shared at the switch closure leaves far less error than the
saturated output swing that the threshold is set from. ``floz check`` holds the bench to the bound.
The noise budget figure at 125 C is printed but not simulated. The comparator's noise at tt and 27 C
is judged in the table of the other cells below, against ``benches/noise.sp``.

The other cells are held to their own benches in the same run, and the comparator's noise to
``benches/noise.sp``. The prediction of the noise takes the sampled part as 2 kT (Caz + Cin +
wiring)/Caz^2 times the preamplifier's excess factor (its white input density over 8kT/gm1, 1.15 at
tt), and the compare part as the white density at the input (the preamplifier's over alpha^2 and
both input gates at their worst on-resistance) over twice the integration time. The parts are
printed beside the total and not judged. The predicted offset sigma is printed against the sigma of
the last signoff run's offset_typical samples, which its ``values.csv`` holds as the mean less and
plus three sigma, and is not judged either (see "Residual offset"). ``make test`` therefore runs
``floz check`` after the sign-off.

.. list-table::
   :header-rows: 1

   * - figure
     - bench
     - predicted
     - simulated
     - error
   * - latch regeneration time constant (ps)
     - latch
     - 46.1
     - 51.3
     - -10.2 %
   * - latch offset sigma, 40 samples (mV)
     - latch
     - 9.97
     - 9.68
     - +3.0 %
   * - worst on-resistance of an input gate (Ohm)
     - switches
     - 494
     - 469
     - +5.3 %
   * - worst on-resistance of a feedback gate (Ohm)
     - switches
     - 494
     - 469
     - +5.3 %
   * - Caz of one side (pF)
     - caps
     - 1.000
     - 1.000
     - 0.0 %
   * - slowest buffered edge (ns)
     - clkbuf
     - 0.300
     - 0.252
     - +19.1 %
   * - supply current of the phase buffers (uA)
     - clkbuf
     - 88.7
     - 81.0
     - +9.6 %
   * - alpha
     - tran
     - 0.842
     - 0.820
     - +2.7 %
   * - decision delay at 1 mV (ns)
     - tran
     - 0.778
     - 0.757
     - +2.8 %
   * - supply current of the comparator (uA)
     - tran
     - 396.9
     - 363.0
     - +9.3 %

The time constant is predicted as described under "The latch", and the bench reads it from the growth
of LN - LP between 50 and 450 mV. The predicted sigma uses sensitivities that came from the latch bench
itself, so that comparison is not independent. Both on-resistances are the worst case over the
signal range, predicted from the switch table in 50 mV steps and measured by ``benches/switches.sp``
with 5 mV across each closed gate. The edge prediction counts 10 fF of wiring on every buffered net,
which the schematic does not have. The current prediction charges every buffered net once a period at
40 MHz, while the bench averages the supply current of the buffers, their loads and the latch over the
second period. The tran bench reads alpha on the whole comparator from the steps of g+ - g- at
+1 mV and -1 mV, and there the gate nodes also carry the feedback and equalizing gates. Its 0.820 leaves
about 220 fF beside Caz, some 50 fF more than the simulated Cin, where the prediction allows 20 fF of
wiring.

The delay is predicted stage by stage. Each logic stage charges its node from the tt table's currents
of its pull-up and pull-down in 1 ps steps, with the driver's gate-drain capacitance carrying the input
edge across. The StrongARM first discharges its X nodes and then LN and LP by the pfet's threshold at
half the tail current, while the input pair builds a difference of gm times the latch input times that
time over the node capacitance. The latch input is 1 mV times alpha times the preamplifier's predicted
gain after the 4.65 ns from PHI_SMP to STROBE (121). Regeneration then takes tau ln(swing over that
difference). The parts at tt and 27 C are given below against the edges of period 1 of the tran bench,
from a probe outside CI on the 30 ps version of the deck.

.. list-table::
   :header-rows: 1

   * - part
     - predicted (ps)
     - simulated (ps)
   * - STROBE to STB_N
     - 99
     - 93
   * - STB_N to STB, with 10 fF of clock wiring
     - 180
     - 139
   * - discharge and regeneration of the StrongARM
     - 184
     - 138
   * - LP to LPI
     - 70
     - 113
   * - LPI to LPB
     - 59
     - 65
   * - LPB to OUTN
     - 119
     - 125
   * - OUTN to OUTP
     - 68
     - 68
   * - total
     - 778
     - 741

The close total is partly luck. The latch part is 46 ps slow, because the model's tail current
(1.02 mA) leaves out the drop of the preamplifier's common mode when the latch fires and the input pair
entering triode (0.66 to 0.74 mA simulated), and the first output inverter is 43 ps fast, because the
model's exponential passes half the supply at about 15.6 V/ns where the simulation shows 9 V/ns. The
current is the preamplifier's predicted 298.3 uA, the buffers' 88.7 uA and 9.9 uA for the latch's
nodes recharged each period. It reads 9 % high, mostly because the full-scale periods starve one side
of the preamplifier (279 uA in tran against 298 uA at its operating point) and because of the buffers'
wiring allowance.

The bands for the operating points come from the accuracy that the tt tables reach. At each device's
simulated voltages and current, the table's VGS is within 3.3 mV of ngspice (XMPC, the 1 um bias
diode), its current within 2.3 % (XMC1) and its gm within 2.3 % (XMRB). The bands are three times 4 mV
and 3 %, which gives 12 mV and 9 %. The 4 mV and 3 % are the worst accuracy of the first run on commit
25f796b (3.3 mV at XMPC and 3.0 % of gm at XMC1), rounded up. The check also fails when the tables no
longer reach these bands at the simulated voltages. Every device's predicted VGS is within 3.7 mV and
its gm within 1.1 % of ngspice.

The planted fault ``tests/faults/ss_table.patch`` makes every tt lookup read the ss table. The sizing
then predicts VGS from the slow models while the check simulates at tt. In the faults check of the
signoff run on the tree of commit 8a0fd83, the preamplifier's figures stayed within 25 %, as review
finding R12 expected (the DC gain moved most, to +17.2 %). Every device's VGS was 27 to 126 mV off, the
tables themselves read 133 mV off at XMPC, and the on-resistance of the switches was 25.2 % off, so the
check failed with "prediction off" and signoff counted the fault as caught.

Output common-mode window
~~~~~~~~~~~~~~~~~~~~~~~~~

In auto-zero the output common mode VCMI is also the input common mode. It must leave every device of
the stack in saturation with some margin, and it must let the feedback switches conduct. The worst
saturation voltage of each device over the five corners at 125 C came from ``benches/preamp_devices.sp``
on the first, hand-sized cell (``--corner X --at temp=125``), whose devices run at the same gm/ID as the
generated ones. It falls at ss every time: 0.222 V for the tail, 0.114 V for the input
pair, 0.149 V for the NMOS cascode, 0.269 V for the PMOS cascode and 0.369 V for the load. We round
these up to 0.24, 0.12, 0.16, 0.28 and 0.38 V. The bench subtracts these from the drain-source voltages and reports
the least margin as ``headroom_v``, which must stay above 0.1 V.

The window for VCMI itself runs from 1.3 V to 2.4 V. The lower end is the input pair's VGS at 125 C
(about 0.9 V) plus the tail's saturation voltage (0.24 V) and 0.15 V of margin. The upper end leaves 0.9 V of
gate drive to the NMOS device of a feedback transmission gate at 3.3 V. VCMI follows the two diodes of
the reference, so it moves by about -2.3 mV/K. At 27 C it is 1.82 V, and it spans 1.40 V to 2.17 V over
the corners and temperatures on the extracted netlist, in the signoff run on the tree of commit 8a0fd83.

In that run the NMOS cascode sets the least headroom margin at sf and 125 C (0.16 V), where VCMI is
lowest, and the input pair sets it at fs and -40 C (0.19 V), where VCMI is highest. The input pair is
the limiting device at every corner at -40 C and 27 C, and the NMOS cascode at tt, ff and sf at 125 C.

Note that at 2.2 V an NMOS switch alone has little gate drive left, so the feedback switches must be
transmission gates or PMOS devices. This is a requirement on ``floz_switches``.

Layout
------

``layout/floz_preamp.tcl`` draws the cell in Magic from the kit's device generators and reads W, L, nf
and m of every device from ``cells/floz_preamp.spice``, so a new sizing redraws it. ``make layout``
writes ``build/gds/floz_preamp.gds`` with the GDS of the other drawn cells. The cell is 35.07 um wide
and 95.31 um tall.

The input pair sits in the middle in two rows, ABBA over BAAB, with a dummy finger at each row end
whose drain, gate and source are tied to VSS. The NMOS cascodes and the CMFB devices stand in columns on
either side of the pair, mirrored about its vertical axis. The tail is below the pair on the same axis,
with the NMOS bias devices on either side. All PMOS devices share one n-well at the top, inside an n-tap
ring on VDD, with the loads and cascodes in a mirrored row (XM5 XM7, XM8 XM6) and the PMOS bias
devices above them. One p-tap ring on VSS surrounds the cell. Two more p-tap lines run between the side
columns and the pair, because Magic's latch-up rule (LU.2) wants every n-diffusion within 15 um of a
p-tap and the outer ring alone left the middle of the pair too far away.

OP and OM, Y1 and Y2, and CS1 and CS2 are routed as exact mirror images. GP and GM are point-symmetric
about the centre of the pair, since a left-right mirror maps each device of an ABBA row onto itself.
X1, X2 and the tail node are not mirrored, and their extracted wiring capacitances differed by about
3 fF on the first cell (35.9 fF on X1 against 38.8 fF on X2). The small systematic offset that this gives is stored with the rest in
auto-zero. Metal3 and metal4 are used inside the cell, which the top level must respect when it routes
or places the MIM capacitors over it. Every port is labelled once on metal1 or metal2.

The generator refuses a size it cannot draw, with a message that names the device. A finger width must
fall on the 10 nm grid, multi-finger devices need fingers of at least about 1.13 um, and the input pair
must have nf times m a multiple of four. ``tests/tcl/netlist_sizes.test`` holds the netlist reader to
its good and bad cases in ``tests/cases/``.

The kit's ``gencell`` names device cells by a short hash of their parameters, and two different sizes
(W 8 with one finger and W 4 with two) got the same name, so the second device was drawn into the first
one's cell. The generator therefore names every device cell by its sizes. Magic also exits with status 0
after an error inside a script, so the generator catches every error and exits with status 1.

Testbench and rows
------------------

Two testbenches hold the cell in the comparator's connections. ``benches/preamp_loop.sp`` keeps it in
auto-zero with 1 pF of Caz on each input, 500 Ohm feedback resistors for the switches and 30 fF of latch
load on each output. Its operating point gives the supply current (with the 10 uA of IBIAS drawn from
the same VDD), the output common mode and the drain-source voltages. Its loop gain comes from two AC
runs, one with a series voltage injected in the feedback path and one with a shunt current. The two
ratios Tv and Ti give the loop gain T = (Tv Ti - 1)/(Tv + Ti + 2), with the DC path unbroken and the
loading of both sides kept. ``benches/preamp_step.sp`` runs auto-zero, then compare with +1 mV for
6.25 ns and +100 mV after that, then auto-zero again, with ideal switches of 500 Ohm. It gives the gain
at strobe and the settling time after the saturating compare. The two benches were one deck at first,
but every time step of the transient then solved the idle loop copy too, and a run on the extracted
netlist took 142 s. Split, and with a 20 ps step, they take 6.6 s and 15.6 s at tt and 27 C with the
same figures to three digits. A third bench, ``benches/preamp_cm.sp``, steps the CM reference in
auto-zero, as described under "Common-mode loop".

Two more benches serve ``floz check`` only and carry no rows. ``benches/preamp_noise.sp`` biases the
cell through 1 MH inductors from each output to its own gate, which close the auto-zero loop at DC and
open it at signal frequencies, and drives a differential input through 1 F capacitors. Its ``.noise``
run gives the input-referred density at 1 MHz, 10 MHz, 100 MHz and 1 GHz. ``floz check`` takes the
circuit of ``benches/preamp_devices.sp`` and adds the terminal voltages, gm and current of every
device.

``tests/py/test_preamp_bench.py`` runs both benches on a linear stand-in of the cell and holds the
figure of every row to a second calculation. The loop gain, unity-gain frequency and phase margin are compared with
the closed-form loop gain of the stand-in, and the gain at strobe and the settling time with a scipy
integration of the same switched linear circuit.

The common-mode bench and the cell benches have stand-in tests of the same kind in ``tests/py/``, and
each of them also breaks its stand-in and expects the figure to be withheld.
``test_preamp_cm.py`` closes ``benches/preamp_cm.sp`` around a second-order tank and holds the
overshoot and the settling to 1 % to the closed-form step response. ``test_latch_bench.py`` drives
``benches/latch.sp`` with a behavioural latch whose difference grows as exp(t/tau) from a set trip
point, and checks the trip point to half a search step, tau and the delay of each sign against their
closed forms. ``test_switches_bench.py`` puts resistors of known voltage law in place of the gates and
checks the worst resistance and its voltage in both groups of ``benches/switches.sp``.
``test_caps_bench.py`` measures capacitors of known value and checks both sides, the smaller one and
that a series resistance is left out. ``test_clkbuf_bench.py`` replaces the buffers with ideal ramps
and holds the edge, delay, skew, reset pulse and supply current of ``benches/clkbuf.sp`` to the
stand-in's own timing. ``test_tran_bench.py`` runs ``benches/tran.sp`` on a comparator
whose switch gates are the pins delayed by set amounts through XSPICE bridges, and whose outputs take
the sign of the input at the strobe after a set delay. It holds the pin gaps and slots of the
generator, the capture edge, the delay of each sign and output, the count of wrong decisions (one
turned back after the delay among them), the supply current, and the non-overlap and order of every
pair in every period to the stand-in's timing, within 6 ps. It also ports the checks of alpha, the
residual, the excursion of g+ and g- from the former six-cycle bench. A waveform that is missing,
stuck or cut short fails the run, and any gap that was not measured reads -1 s.

The project's own rows are in ``signoff/azcomp.toml``. They hold at the five process corners and at
-40, 27 and 125 C, on the extracted netlist.

.. list-table::
   :header-rows: 1

   * - row
     - figure
     - limit
     - where the limit comes from
   * - preamp_settle
     - az_settle_ns
     - at most 11 ns
     - auto-zero must settle to 0.1 % within slots 0 and 1 (12.5 ns) less the phase gaps
   * - preamp_gain
     - dc_gain_db
     - at least 40 dB
     - 1 % of a 10 mV amplifier offset left after auto-zero
   * - preamp_ugf
     - ugf_mhz
     - at least 101 MHz
     - seven time constants within 11 ns
   * - preamp_pm
     - pm_deg
     - at least 60 deg
     - settling without ringing
   * - preamp_gain_strobe
     - gain_strobe
     - at least 40
     - a latch pair of 16 mV sigma, divided by alpha times this gain, stays under 0.5 mV
   * - preamp_cm
     - vcm_out_v
     - 1.3 V to 2.4 V
     - the common-mode window above
   * - preamp_headroom
     - headroom_v
     - at least 0.1 V
     - the saturation margins above
   * - preamp_current
     - idd_ua
     - at most 340 uA
     - the comparator's 600 uA, less 130 uA for the phase buffers with their loads and the latch, and
       130 uA of spread (see "Budget")
   * - preamp_cm_step
     - cm_overshoot_pct
     - at most 10 %
     - the overshoot of a second-order loop with about 60 degrees of phase margin (see "Common-mode
       loop")

Results
-------

The predicted column comes from ``floz check specs/azcomp.tcl``, the schematic column from
``signoff sim signoff/azcomp.toml preamp_loop --schematic --corner tt`` and the same for
``preamp_step`` and ``preamp_cm``, and the extracted column and the corner tables from the whole
``signoff run signoff/azcomp.toml``. All were run on the tree of commit 8a0fd83. The extracted netlist
has 1745 resistors and 407 fF of wiring capacitance, and the cell's bounding box is 35.07 um by
95.31 um (3343 um2).

.. list-table::
   :header-rows: 1

   * - figure at tt, 27 C
     - predicted
     - schematic
     - extracted
   * - DC loop gain (dB)
     - 52.9
     - 52.7
     - 52.9
   * - unity-gain frequency (MHz)
     - 225.2
     - 216.7
     - 205.6
   * - phase margin (deg)
     - not predicted
     - 80.5
     - 75.4
   * - gain at strobe (V/V)
     - not predicted
     - 97.2
     - 74.2
   * - auto-zero settling to 0.1 % (ns)
     - at most 4.9
     - 1.34
     - 2.07
   * - output common mode (V)
     - 1.8145
     - 1.8131
     - 1.8248
   * - supply current with IBIAS (uA)
     - 298.3
     - 297.9
     - 296.0
   * - common-mode step overshoot (%)
     - not predicted
     - 3.62
     - 6.32

The engine predicts neither the phase margin, the gain at strobe nor the common-mode step, and the
signoff rows hold all three. The CMFB pairs on OP and OM are a third of their former width, and the
schematic's gain at strobe rose from 87.8 on commit 25f796b to 97.2. The extracted one, 74.2, is about
a quarter lower. The extracted netlist adds the output wiring and the CMFB gate routing, which the
schematic does not have. The common-mode step overshoots by 3.6 % on the schematic and by 6.3 % on the
extracted netlist.

Over the corners
~~~~~~~~~~~~~~~~

Every row holds at the five process corners and three temperatures on the extracted netlist, in the
signoff run on the tree of commit 8a0fd83. The worst values are given below.

.. list-table::
   :header-rows: 1

   * - row
     - worst, extracted
     - where
     - limit
   * - preamp_settle
     - 3.15 ns
     - sf, 125 C
     - at most 11 ns
   * - preamp_gain
     - 48.0 dB
     - sf, 125 C
     - at least 40 dB
   * - preamp_ugf
     - 153 MHz
     - sf, 125 C
     - at least 101 MHz
   * - preamp_pm
     - 72.7 deg
     - fs, -40 C
     - at least 60 deg
   * - preamp_gain_strobe
     - 49.6
     - sf, 125 C
     - at least 40
   * - preamp_cm
     - 1.40 V and 2.17 V
     - sf, 125 C and fs, -40 C
     - 1.3 V to 2.4 V
   * - preamp_headroom
     - 0.158 V
     - sf, 125 C
     - at least 0.1 V
   * - preamp_current
     - 305 uA
     - fs, -40 C
     - at most 340 uA
   * - preamp_cm_step
     - 6.65 %
     - sf, -40 C
     - at most 10 %

The output common mode and the least headroom margin at each point are given below, from the same
run. The window holds at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - VCMI at -40, 27, 125 C (V)
     - least headroom margin at -40, 27, 125 C (V)
   * - tt
     - 1.98, 1.82, 1.60
     - 0.19, 0.25, 0.29
   * - ss
     - 2.08, 1.92, 1.69
     - 0.19, 0.25, 0.34
   * - ff
     - 1.89, 1.73, 1.50
     - 0.19, 0.25, 0.23
   * - sf
     - 1.79, 1.63, 1.40
     - 0.20, 0.26, 0.16
   * - fs
     - 2.17, 2.02, 1.79
     - 0.19, 0.25, 0.33

The output common mode at sf and 125 C comes closest to its limit, 1.40 V against 1.3 V. The gain at
strobe (49.6 against 40), the headroom (0.158 V against 0.1 V), the DC gain, the unity-gain frequency
and the settling also have their worst values there. The gain at strobe falls with temperature as gm
falls, and the latch is sized for the value at sf and 125 C (``gain_strobe_least``), not for the
typical one.

Run time
~~~~~~~~

With the front end against kickback, we ran ``.ci/run`` on a fresh clone of commit 6d61e37 with an
empty HOME, next to a copy of shared/ and pinned to two cores (``taskset -c 2,3``), while a second
clone ran on four other cores and two more held a run of an earlier commit. It passed with 853 tests
passed and none failed and ``SIGNOFF OPEN``, and took 28 minutes 13 seconds with the installs.
``make test`` took 1689 s. The tables took 93 s cold, ``floz size`` 3 s, ``make cosim`` 6 s, the
Python tests 86 s, the whole ``signoff run`` 1357 s and ``floz check`` 56 s. Inside the sign-off, the
spec check took 1044 s, the faults check 311 s, pex 14 s, lvs 10 s and drc 7 s. The four-core clone
passed the same way in 1015 s of ``make test``. A run of commit 4d32ccc on the remaining two cores
(``taskset -c 0,1``) took 1677 s of ``make test`` and failed only on the ``az_recovery`` row of the
schematic, which that commit had dropped from ``signoff/pending`` too early. These runs took about half
the time of the ones below on the same two-core pinning, with every bench and sample as before, and we
did not trace why. Here the machine's other cores carried only these CI runs, while some of the runs
below shared it with probe simulations. No bench was made cheaper in this change.

With the clock-buffer bench at a 50 ps step and the switch bench in steps of 2 % and 50 mV, we ran
``.ci/run`` on a fresh clone of commit ff84cfa with an empty HOME, next to a copy of shared/ and
pinned to two cores (``taskset -c 0,1``) while the other six did lighter work. It passed with 802
tests passed and none failed and ``SIGNOFF OPEN``, and took 57 minutes 27 seconds with the installs.
``make test`` took 3440 s. The tables took 201 s cold, ``floz size`` 10 s, ``make cosim`` 13 s, the
Python tests 142 s, the whole ``signoff run`` 2743 s and ``floz check`` 135 s. Inside the sign-off,
the spec check took 2104 s, the faults check 638 s, pex 31 s, lvs 21 s and drc 15 s. A run of the
extracted clock-buffer bench took 44 s on average (667 core-seconds for its 15 points), of the switch
bench 14 s and of the latch bench 7.9 s. The offset rows took 1596 core-seconds, ``preamp_step`` 301
and ``preamp_cm`` 286. Against the sign-off figures of commit 8e1ba40, the slowest buffer edge moved
from 0.674 to 0.676 ns, the skew from 79.8 to 78.7 ps, the reset skew from 101.4 to 101.9 ps and the
current from 138.5 to 138.6 uA, where it now misses at seven points in place of six (sf at 27 C reads
130.01 uA). The worst on-resistances read 647 and 641 Ohm. The run stays inside the limit of 60
minutes by 2.5 minutes, and misses the plan's budget of 45 by about 12. The capacitors and the top
will add their extracted runs in the next issue, so their benches will need to get cheaper there.

With the latch, the switches and the phase buffers drawn, we ran ``.ci/run`` on a fresh clone of
commit 8e1ba40 with an empty HOME, next to a copy of shared/ and pinned to two cores
(``taskset -c 0,1``) while the other six ran probe simulations of the same cells. It passed with 802
tests passed and none failed and ``SIGNOFF OPEN``, but ``make test`` took 4373 s, over the hour. The
tables took 190 s, the Python tests 148 s, the whole ``signoff run`` 3698 s and ``floz check`` 125 s.
Inside the sign-off, the spec check took 3058 s, the faults check 638 s, pex 34 s, lvs 23 s and drc
13 s. The runs of the extracted clock-buffer bench took 137 s each, 2064 core-seconds for its 15
points, against 75 on the schematic, because the bench loads the buffers with the extracted switches
and latch and both RC netlists enter its transient. The switch bench took 27 s a run and the latch
bench, on its C-only netlist, 7.3 s. The offset rows, on the schematic of the top, took 1627
core-seconds. The faults ``latch_short``, ``diff_spacing`` and ``tail_half_ugf`` each build the four
layouts.

With the Verilog phase generator, we ran ``.ci/run`` on a fresh clone of commit 24fc7dd with an empty
HOME, next to a copy of shared/ and pinned to two cores (``taskset -c 0,1``) while the other six did
lighter work. It passed with 769 tests passed and none failed and ``SIGNOFF OPEN``, and took 41 minutes
44 seconds with the installs. ``make test`` took 2496 s. The tables took 194 s cold, ``floz size`` 9 s,
``make cosim`` 11 s, the Icarus bench under a second, the Python tests 157 s, the whole ``signoff run``
1836 s and ``floz check`` 123 s. Inside the sign-off, the spec check took 1166 s, the faults check
656 s, pex 15 s, drc 6 s and lvs 5 s. The new parts add the 15 runs of ``tran_cosim``, the fault
``no_nonoverlap_verilog`` (a build and 15 runs), and about 30 s of Python tests, which build two
changed copies of the library and run four tran benches. A first run, on commit 0654c2b, failed because
``floz check`` did not yet read the tran bench's shared part. Its two cores shared the machine with
unpinned simulations, and its ``make test`` took 2894 s with 1685 s in the spec check, so these times
move by about a third with the load of the machine.

Before it, we ran ``.ci/run`` on fresh clones with an empty HOME, next to a copy of shared/. On commit
9111c67, pinned to two cores (``taskset -c 0,1``, while another run used the other six), it passed with
736 tests passed and none failed and ``SIGNOFF OPEN``, and took 48 minutes 22 seconds with the
installs. ``make test`` took 2893 s. The tables took 215 s cold, the Tcl tests 215 s, the Python tests
133 s, the whole ``signoff run`` 2202 s and ``floz check`` 115 s. Inside the sign-off, the spec check
took 1616 s, the faults check 584 s, pex 21 s, drc 12 s and lvs 3 s. Commit 64fd572, which changes only
a comment and these notes, passed the same way on six cores in 1627 s of ``make test``.

The offset rows need 200 runs (40 samples at five points), and the fault ``az_cap_tenth`` 40 more.
One run of each new bench at tt and 27 C on the schematic, on one core of a loaded machine, took
6.8 s for ``offset`` (ten steps of about 0.6 s after 0.9 s of loading), 6.6 s for ``noise`` and
8.9 s for ``kick``, against the plan's 9, 5 and 8 s. Since commit 155a0d2 the CI run has grown from
26 to 48 minutes on two cores. It stays inside the limit of 60 minutes and misses the plan's budget
of 45 by about three, most of it in the offset runs, the faults check and the Tcl tests.

Before these benches, we ran ``.ci/run`` on a fresh clone of commit 155a0d2, with an empty HOME and pinned to two cores
(``taskset -c 0,1``). It passed with 664 tests passed and none failed, and ``make test`` took 1561 s.
The cold build of the tables took 187 s, ``floz size`` 10 s, the Python checks 93 s and ``floz check``
120 s, of which the 40 latch samples take most. The whole ``signoff run`` took 957 s. Inside it, the
spec check took 510 s, drc 9 s, pex 22 s, lvs 12 s, and the faults check 446 s. The ss-table fault
runs ``floz check`` on a clean and on a patched copy, the non-overlap fault runs the tran bench at 15
points, and ``tail_half_ugf`` rebuilds and extracts the layout and runs ``preamp_loop`` at 15 points.
``tail_half`` runs nothing, because its row already fails without it. The figures of this run equal
those of the ``signoff sim`` runs that the tables above come from.

One run of each bench at tt and 27 C, with one ngspice thread, took about 5.5 s for ``preamp_loop``,
17 s for ``preamp_step`` and 6 s for ``preamp_cm`` on the extracted netlist, and on the schematic 7 s
for ``latch``, 5 s for ``clkbuf``, 2.6 s for ``switches``, 1.9 s for ``caps`` and 8.4 s for ``tran``.
The tran figure is from the deck run alone on one core. With a 30 ps step it took 12 s. The tran
bench took the place of the six-cycle bench (12 s), and runs at 3.3 V and 5 V, 30 runs in all, against
the plan's target of 5 s for each. The whole CI run took 3122 core-seconds, 26 minutes of the 45 that
the plan allows on two cores. The offset, noise and kick benches are still to come, and the offset
rows alone are budgeted at 1800 core-seconds.
