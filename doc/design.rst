Design notes
============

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

The sizes were chosen by hand, at tt and 27 C, and are the ones in ``cells/floz_preamp.spice``. The
sizing engine will replace them.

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
PMOS bodies on VDD. W is the total width of a device, in um.

.. list-table::
   :header-rows: 1

   * - device
     - role
     - W / L (um)
     - fingers
     - current (uA)
   * - XM1, XM2
     - input pair
     - 84 / 0.5
     - 4 separate fingers each, common centroid
     - 100
   * - XMD1
     - dummy fingers at the row ends, all terminals on VSS
     - 4 x 21 / 0.5
     - 4
     - 0
   * - XM3, XM4
     - NMOS cascodes
     - 40 / 0.5
     - 4
     - 100
   * - XM7, XM8
     - PMOS cascodes
     - 40 / 0.5
     - 4
     - 100
   * - XM5, XM6
     - PMOS loads, gates driven by the CMFB
     - 40 / 1
     - 4
     - 100
   * - XMT
     - tail, 20 times XMB0
     - 80 / 1
     - 8
     - 200
   * - XMC1 to XMC4
     - CMFB difference pairs
     - 8 / 1
     - 1
     - 10
   * - XMCT1, XMCT2
     - CMFB tails
     - 8 / 1
     - 2
     - 20
   * - XMC5
     - CMFB diode, mirrored 1 to 5 into the loads
     - 8 / 1
     - 1
     - 20
   * - XMB0
     - IBIAS diode
     - 4 / 1
     - 1
     - 10
   * - XMB1, XMB2, XMP0 to XMP2
     - bias mirrors
     - 4 / 1
     - 1
     - 10
   * - XMRA, XMRB
     - CM reference stack (tail replica and input replica)
     - 20 / 1 and 8.4 / 0.5
     - 4 and 1
     - 10
   * - XMCA, XMCB
     - NMOS cascode bias stack
     - 2.5 / 2 and 4 / 0.5
     - 1
     - 10
   * - XMPC
     - PMOS cascode bias diode
     - 1.5 / 3
     - 1
     - 10

Bias and common mode
~~~~~~~~~~~~~~~~~~~~

IBIAS enters the diode XMB0, which sets the tail, the two CMFB tails and three 10 uA branches. The
common-mode reference VCM is the top of a stack of two diodes carrying 10 uA. XMRB has the current
density of the input pair and XMRA sits where the tail node sits, so VCM is the common mode at which the
input pair would run with its tail node at the same voltage as the middle of the stack. In auto-zero the
input and output common modes are the same node, so VCM sets both.

The NMOS cascode bias comes from a second stack. XMCB has the cascode's current density and stands on
XMCA, a long narrow diode with a larger overdrive than XMRA. The difference of the two bottom diodes
sets the drain-source voltage of the input pair at about 0.4 V. The PMOS cascode bias is one diode,
XMPC, with a large overdrive, so the loads keep about 0.75 V across them at 27 C.

We chose a continuous CMFB with two difference pairs over a switched-capacitor one. The preamplifier
must hold its common mode in compare as well as in auto-zero, with no phase of its own to refresh a
switched-capacitor CMFB, and the device list has no resistor to sense the common mode with. The two
pairs compare OP and OM with VCM, and their reference sides feed the diode XMC5, whose gate drives the
loads. The CMFB draws 40 uA.

Hand calculation
----------------

The device parameters below come from the operating point of each device in the auto-zero connection
at tt and 27 C, printed by ``signoff sim signoff/azcomp.toml preamp_devices --schematic --corner tt``
(``benches/preamp_devices.sp``). They stand in for the gm/ID tables until those exist.

.. list-table::
   :header-rows: 1

   * - quantity
     - value at tt, 27 C
   * - input pair
     - ID 104 uA, gm 1.74 mS, gm/ID 16.8, gds 98 uS at VDS 0.37 V
   * - NMOS cascode
     - gm + gmb 1.67 mS, gds 62 uS
   * - PMOS load and cascode
     - load gds 14 uS, cascode gm + gmb 1.02 mS, cascode gds 40 uS
   * - input capacitance Cin
     - cgg 68.7 fF plus the Miller part of cgd (1.9 fF times the gain of 1.04 to the cascode node),
       about 71 fF
   * - alpha = Caz/(Caz + Cin + Cpar)
     - 0.92 with 20 fF of wiring
   * - output resistance
     - NMOS side (1.67 mS / 62 uS) x 10.2 kOhm = 273 kOhm, PMOS side (1.02 mS / 40 uS) x 71 kOhm =
       1.82 MOhm, together 237 kOhm
   * - DC gain gm1 Rout
     - 413, 52.3 dB
   * - output node Co
     - latch input 30 fF, drains about 30 fF, CMFB gate 15 fF, overlaps about 10 fF, so 85 fF
   * - load in auto-zero
     - Caz 1 pF, Cin 71 fF and Co, so 1.16 pF
   * - unity-gain frequency gm1 / (2 pi CL)
     - 240 MHz
   * - phase margin
     - 86.8 deg from the 500 Ohm switch in series with Caz, less 4.4 deg from the cascode pole at
       (gm3 + gmb3)/(2 pi 85 fF) = 3.1 GHz, so 82 deg
   * - auto-zero settling
     - tau = 1/(2 pi 240 MHz) = 0.67 ns. After a saturating compare the output charge is shared with
       Caz when the switch closes, which leaves about 0.18 V of error, so 0.1 % of the 1.6 V output
       step takes ln(180/1.6) tau = 3.2 ns
   * - gain at strobe, 6.25 ns into compare
     - alpha gm1 Rout (1 - exp(-6.25 ns / (Rout Co))), so 101
   * - supply current
     - tail 200, CMFB 40, bias 50 (XMB0 to XMB2, XMP1, XMP2), so 290 uA

The input pair reads gm/ID 16.8 rather than 15, and its gate capacitance is far below the first-cut
figure of 0.25 pF, because at L 0.5 um and this inversion level the thick-oxide device needs only 84 um
of width for 1.74 mS. alpha is therefore 0.92, well above the 0.7 that the review asked for (R6).

The DC gain is set by the input device's own output resistance. XM1 sees only 0.37 V across it, where
its gds is 98 uS, so the NMOS side of the output resistance is 273 kOhm and the gain is about 400. A
loop gain of 400 leaves 0.25 % of the amplifier's offset after auto-zero, which is far below the
offset budget, so we kept L at 0.5 um for the input capacitance.

Output common-mode window
~~~~~~~~~~~~~~~~~~~~~~~~~

In auto-zero the output common mode VCMI is also the input common mode. It must leave every device of
the stack in saturation with some margin, and it must let the feedback switches conduct. The worst
saturation voltage of each device over the five corners at 125 C comes from the same bench
(``--corner X --at temp=125``), and falls at ss every time: 0.222 V for the tail, 0.114 V for the input
pair, 0.149 V for the NMOS cascode, 0.269 V for the PMOS cascode and 0.369 V for the load. We round
these up to 0.24, 0.12, 0.16, 0.28 and 0.38 V. The bench subtracts these from the drain-source voltages and reports
the least margin as ``headroom_v``, which must stay above 0.1 V.

The window for VCMI itself runs from 1.3 V to 2.4 V. The lower end is the input pair's VGS at 125 C
(about 0.9 V) plus the tail's saturation voltage (0.24 V) and 0.15 V of margin. The upper end leaves 0.9 V of
gate drive to the NMOS device of a feedback transmission gate at 3.3 V. VCMI follows the two diodes of
the reference, so it moves by about -2.3 mV/K. At 27 C it is 1.86 V, and it spans 1.45 V to 2.21 V over
the corners and temperatures.

Note that at 2.2 V an NMOS switch alone has little gate drive left, so the feedback switches must be
transmission gates or PMOS devices. This is a requirement on ``floz_switches``.

Layout
------

``layout/floz_preamp.tcl`` draws the cell in Magic from the kit's device generators and reads W, L, nf
and m of every device from ``cells/floz_preamp.spice``, so a new sizing redraws it. ``make layout``
writes ``build/gds/floz_preamp.gds``. The cell is 35.07 um wide and 89.01 um tall.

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
X1, X2 and the tail node are not mirrored, and their extracted wiring capacitances differ (35.9 fF on
X1 against 38.8 fF on X2). The small systematic offset that this gives is stored with the rest in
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
same figures to three digits.

``tests/py/test_preamp_bench.py`` runs both benches on a linear stand-in of the cell and holds the
figure of every row to a second calculation. The loop gain, unity-gain frequency and phase margin are compared with
the closed-form loop gain of the stand-in, and the gain at strobe and the settling time with a scipy
integration of the same switched linear circuit.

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
     - the comparator's 600 uA, less 40 uA for the latch, 130 uA for the phase buffers and 90 uA of
       spread

Results
-------

The schematic column comes from ``signoff sim signoff/azcomp.toml preamp_loop --schematic --corner tt``
and the same for ``preamp_step``. The extracted column and the corner tables come from the whole
``signoff run signoff/azcomp.toml`` inside ``make test``. Both were run on the tree of commit 9aaec2f,
whose cell, layout and bench circuits are unchanged since. The extracted netlist has 1640 resistors and 402 fF of wiring
capacitance, and the cell's bounding box is 35.07 um by 89.01 um (3122 um2).

.. list-table::
   :header-rows: 1

   * - figure at tt, 27 C
     - hand
     - schematic
     - extracted
   * - DC loop gain (dB)
     - 52.3
     - 52.6
     - 52.7
   * - unity-gain frequency (MHz)
     - 240
     - 214
     - 201
   * - phase margin (deg)
     - 82
     - 82.1
     - 76.1
   * - gain at strobe (V/V)
     - 101
     - 94.2
     - 66.6
   * - auto-zero settling to 0.1 % (ns)
     - 3.2
     - 1.77
     - 1.55
   * - output common mode (V)
     - 1.86
     - 1.857
     - 1.866
   * - supply current with IBIAS (uA)
     - 290
     - 297.5
     - 293.7

The hand figures track the schematic within 15 %, except the settling time, which the hand estimate
puts at about twice the simulated value. The likely cause is the 0.18 V of error assumed after the
charge sharing at the switch closure, which we have not checked further.
The extracted gain at strobe is a third lower than the schematic's. The hand-sized netlist gives no
junction areas (AD, AS, PD, PS), so the schematic simulation leaves out the drain junctions, while the
extracted netlist has them and the output wiring as well. Fitting the extracted gain at strobe gives
about 140 fF on each output instead of the 85 fF of the hand calculation. The sizing engine must
therefore write junction areas, or its predictions of the gain at strobe and the settling will be
optimistic.

Over the corners
~~~~~~~~~~~~~~~~

Every row holds at the five process corners and three temperatures on the extracted netlist. The
worst values are given below.

.. list-table::
   :header-rows: 1

   * - row
     - worst, extracted
     - where
     - limit
   * - preamp_settle
     - 3.55 ns
     - sf, 125 C
     - at most 11 ns
   * - preamp_gain
     - 48.4 dB
     - sf, 125 C
     - at least 40 dB
   * - preamp_ugf
     - 151 MHz
     - sf, 125 C
     - at least 101 MHz
   * - preamp_pm
     - 73.5 deg
     - fs, -40 C
     - at least 60 deg
   * - preamp_gain_strobe
     - 46.6
     - sf, 125 C
     - at least 40
   * - preamp_cm
     - 1.45 V and 2.21 V
     - sf, 125 C and fs, -40 C
     - 1.3 V to 2.4 V
   * - preamp_headroom
     - 0.153 V
     - fs, -40 C
     - at least 0.1 V
   * - preamp_current
     - 302 uA
     - fs, -40 C
     - at most 340 uA

The output common mode and the least headroom margin at each point are given below, from the same
run. The window holds at every corner.

.. list-table::
   :header-rows: 1

   * - corner
     - VCMI at -40, 27, 125 C (V)
     - least headroom margin at -40, 27, 125 C (V)
   * - tt
     - 2.02, 1.87, 1.64
     - 0.18, 0.24, 0.32
   * - ss
     - 2.11, 1.96, 1.74
     - 0.18, 0.24, 0.32
   * - ff
     - 1.92, 1.77, 1.55
     - 0.18, 0.24, 0.25
   * - sf
     - 1.83, 1.67, 1.45
     - 0.19, 0.25, 0.18
   * - fs
     - 2.21, 2.06, 1.84
     - 0.15, 0.19, 0.25

The gain at strobe has the least margin. It falls with temperature as gm falls, and at sf and 125 C it
is 46.6 against the limit of 40. The latch will be sized for this value, not for the typical one.

Run time
~~~~~~~~

We ran ``.ci/run`` on a fresh clone, with an empty HOME and pinned to two cores (``taskset -c 0,1``),
on commit 9aaec2f. ``make test`` took 230 s, of which the whole
``signoff run`` took 217 s. Inside it, the spec check took 199 s for the 30 runs of the two preamplifier
benches on the extracted netlist, drc 10 s, pex 12 s, lvs 3 s and the planted diffusion-spacing fault
17 s. The same ``make test`` took 78 s on eight cores.

One run of each bench on the extracted netlist at tt and 27 C, with one ngspice thread, took 6.6 s for
``preamp_loop`` and 15.6 s for ``preamp_step``, so the fifteen points cost about 330 core-seconds. The
plan budgets 5400 core-seconds for the whole comparator, and the preamplifier's own rows take about
6 % of it.
