"""The gm/ID, noise and mismatch tables against scipy, the model card and separate simulations."""
import math
import os
import re
import statistics
import subprocess

import numpy as np
import pytest
from scipy.interpolate import RegularGridInterpolator

import spice

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
TABLES = os.path.join(ROOT, "build", "tables")
COLUMNS = ["id", "gm", "gds", "gmbs", "vth", "vdsat", "cgg", "cgs", "cgd", "cdd"]
POSITIVE = ["id", "gm", "gds", "gmbs"]
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


@pytest.fixture(scope="module", autouse=True)
def tables():
    names = [f"{device}_g5v0d10v5_{corner}{kind}.tsv" for device in ("nfet", "pfet")
             for corner in ("tt", "ss", "ff") for kind in ("", "_width", "_noise")]
    names += ["nfet_g5v0d10v5_mismatch.tsv", "pfet_g5v0d10v5_mismatch.tsv"]
    if not all(os.path.exists(os.path.join(TABLES, name)) for name in names):
        subprocess.run([os.path.join(ROOT, "floz"), "tables"], cwd=ROOT, check=True)


def read_table(name):
    """Header lines, column names and rows of a table."""
    header, names, rows = [], None, []
    with open(os.path.join(TABLES, name)) as handle:
        for line in handle:
            line = line.rstrip("\n")
            if line.startswith("#"):
                header.append(line)
            elif names is None:
                names = line.split("\t")
            elif line:
                rows.append([float(cell) for cell in line.split("\t")])
    return header, names, np.array(rows)


def sweep_value(header, key):
    for line in header:
        if line.startswith(f"# sweep {key} "):
            return [float(word) for word in line.split()[3:]]
    raise KeyError(key)


def tcl(script):
    """Run a script after sourcing the table code and return its output lines."""
    source = "".join(f"source {os.path.join(ROOT, 'lib', 'floz', part)}.tcl\n"
                     for part in ("util", "ngspice", "gmid"))
    result = subprocess.run(["tclsh"], input=source + script, capture_output=True, text=True, check=True)
    return result.stdout.splitlines()


def lookup(procedure, *arguments):
    """One floz::gmid call through tclsh, as a dict or a number."""
    words = tcl(f"puts [floz::gmid::{procedure} {' '.join(str(value) for value in arguments)}]\n")[0].split()
    if len(words) == 1:
        return float(words[0])
    return {key: float(value) for key, value in zip(words[::2], words[1::2])}


def grid_interpolator(name, keys):
    """scipy interpolators of every column of a grid table, with id, gm, gds and gmbs in their
    logarithm and the finger width w in 1/w, as floz interpolates them."""
    header, names, rows = read_table(name)
    axes = [sweep_value(header, key) for key in keys]
    shape = [len(axis) for axis in axes]
    assert rows.shape[0] == np.prod(shape)
    flip = None
    if "w" in keys:
        flip = keys.index("w")
        axes[flip] = [1 / w for w in axes[flip][::-1]]
    interpolators = {}
    for column in COLUMNS:
        values = rows[:, names.index(column)].reshape(shape)
        if flip is not None:
            values = np.flip(values, axis=flip)
        if column in POSITIVE:
            assert (values > 0).all(), column
            values = np.log(values)
        interpolators[column] = RegularGridInterpolator(axes, values, method="linear")

    def at(*point):
        point = list(point)
        if flip is not None:
            point[flip] = 1 / point[flip]
        result = {}
        for column, interpolator in interpolators.items():
            value = interpolator([point])[0]
            result[column] = math.exp(value) if column in POSITIVE else value
        return result
    return at


def test_point_against_scipy():
    where = (0.7, 1.0, 0.3, 1.013)
    expected = grid_interpolator("nfet_g5v0d10v5_tt.tsv", ("l", "vds", "vsb", "vgs"))(*where)
    point = lookup("point", "nfet_g5v0d10v5", "tt", *where)
    for column in COLUMNS:
        assert point[column] == pytest.approx(expected[column], rel=1e-9), column


@pytest.mark.parametrize("device,finger", [("pfet", 1.1), ("nfet", 4.4), ("pfet", 21)])
def test_width_against_scipy(device, finger):
    """The reference value times the width table's ratio (vth and vdsat plus its difference)."""
    where = (0.7, 1.0, 0.3, 1.013)
    reference = grid_interpolator(f"{device}_g5v0d10v5_tt.tsv", ("l", "vds", "vsb", "vgs"))(*where)
    width = grid_interpolator(f"{device}_g5v0d10v5_tt_width.tsv", ("l", "vds", "vsb", "w", "vgs"))(
        *where[:3], finger, where[3])
    point = lookup("point", f"{device}_g5v0d10v5", "tt", *where, finger)
    for column in COLUMNS:
        if column in ("vth", "vdsat"):
            expected = reference[column] + width[column]
        else:
            expected = reference[column] * width[column]
        assert point[column] == pytest.approx(expected, rel=1e-9), column


def binned_parameters(device, length, width):
    """The model card of the bin that holds L and W (um), binned by BSIM4's rule with binunit 2."""
    path = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "continuous",
                        "models_fet.spice")
    with open(path) as handle:
        text = handle.read()
    start = text.index(f".subckt  sky130_fd_pr__{device} ")
    block = text[start:text.index(f".ends sky130_fd_pr__{device}", start)]
    chosen = []
    for card in re.split(r"\n\.model\s+", block)[1:]:
        body = " ".join(line[1:] for line in card.split("\n")[1:] if line.startswith("+"))
        values = dict((key.lower(), value) for key, value in re.findall(r"(\w+)\s*=\s*(\{[^}]*\}|\S+)", body))
        if (float(values["lmin"]) <= length * 1e-6 < float(values["lmax"])
                and float(values["wmin"]) <= width * 1e-6 < float(values["wmax"])):
            chosen.append(values)
    assert len(chosen) == 1
    card = chosen[0]

    def number(text):
        # tt puts sw_polycd and sw_activecd at zero, so only the number in a {a+sw_x} entry counts
        return float(re.match(r"\{?\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)", text).group(1))

    leff = length * 1e-6 - 2 * number(card["lint"])
    weff = width * 1e-6 - 2 * number(card["wint"])
    assert int(float(card["binunit"])) != 1

    def binned(name):
        value = number(card.get(name, "0"))
        value += number(card.get("l" + name, "0")) / leff
        value += number(card.get("w" + name, "0")) / weff
        value += number(card.get("p" + name, "0")) / (leff * weff)
        return value
    return card, binned, leff


def test_weak_inversion_gm_over_id():
    """n from the model card's nfactor and cit, as BSIM4 forms it, against the table at L 4 um."""
    header, names, rows = read_table("nfet_g5v0d10v5_tt.tsv")
    width = sweep_value(header, "width")[0]
    card, binned, leff = binned_parameters("nfet_g5v0d10v5", 4.0, width)

    # depletion width at VBS 0 with phi from ndep at tnom
    tnom = float(card.get("tnom", "27")) + 273.15
    thermal_nom = BOLTZMANN * tnom / CHARGE
    gap = 1.16 - 7.02e-4 * tnom ** 2 / (tnom + 1108.0)
    intrinsic = 1.45e10 * (tnom / 300.15) ** 1.5 * math.exp(21.5565981 - gap / (2 * thermal_nom))
    ndep = binned("ndep")
    phi = thermal_nom * math.log(ndep / intrinsic) + binned("phin") + 0.4
    silicon = 11.7 * 8.8541878128e-12
    xdep = math.sqrt(2 * silicon * phi / (CHARGE * ndep * 1e6))
    coxe = float(card["epsrox"]) * 8.8541878128e-12 / binned("toxe")
    length_scale = math.sqrt(silicon * xdep / coxe)
    theta = 0.5 / (math.cosh(binned("dvt1") * leff / length_scale) - 1)
    cdsc = (binned("cdsc") + binned("cdscd") * 1.65) * theta
    n = 1 + binned("nfactor") * silicon / xdep / coxe + (cdsc + binned("cit")) / coxe
    hand = CHARGE / (BOLTZMANN * 300.15) / n

    selected = rows[(rows[:, 0] == 4) & (rows[:, 1] == 1.65) & (rows[:, 2] == 0)]
    weakest = selected[np.argmin(selected[:, 3])]
    table = weakest[names.index("gm")] / weakest[names.index("id")]
    print(f"n {n:.4f}, 1/(n UT) {hand:.2f}, table gm/ID {table:.2f} at VGS {weakest[3]}")
    assert table == pytest.approx(hand, rel=0.15)


def test_mismatch_against_equal_gate_pairs():
    """40 pairs at the table's VGS, with another seed, sigma from delta id over gm."""
    header, names, rows = read_table("nfet_g5v0d10v5_mismatch.tsv")
    width = sweep_value(header, "width")[0]
    row = rows[(rows[:, 0] == 0.5) & (rows[:, 1] == 14)][0]
    vgs = row[names.index("vgs_table")]
    table_sigma = row[names.index("sigma_mv")]

    pairs = 40
    lines = ["equal-gate pairs", spice.header(seed=101, mismatch=True).rstrip("\n"), f"vg g 0 {vgs:.6f}"]
    for index in range(2 * pairs):
        lines.append(f"x{index} g g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={width} l=0.5 nf=1")
    lines += [".control", "set num_threads=1", "op"]
    for pair in range(pairs):
        a, b = (f"@m.x{2 * pair + k}.msky130_fd_pr__nfet_g5v0d10v5" for k in (0, 1))
        lines += [f"let offset{pair} = ({a}[id] - {b}[id]) / (({a}[gm] + {b}[gm]) / 2)", f"print offset{pair}"]
    lines += [".endc", ".end"]
    figures = spice.run("\n".join(lines) + "\n")
    sigma = 1e3 * statistics.stdev(figures[f"offset{pair}"] for pair in range(pairs))
    print(f"table {table_sigma:.3f} mV, equal-gate pairs {sigma:.3f} mV, ratio {sigma / table_sigma:.3f}")
    assert 0.67 < sigma / table_sigma < 1.5


@pytest.mark.parametrize("device,length", [("nfet", 0.5), ("nfet", 1), ("pfet", 0.5), ("pfet", 1)])
def test_current_against_direct_op(device, length):
    """One device of 21 um at VGS 1.5, VDS 1.65 and VSB 0, against the table at that finger width."""
    sign = 1 if device == "nfet" else -1
    model = f"sky130_fd_pr__{device}_g5v0d10v5"
    deck = "\n".join([
        "single device", spice.header().rstrip("\n"),
        f"vd d 0 {sign * 1.65}", f"vg g 0 {sign * 1.5}",
        f"x1 d g 0 0 {model} w=21 l={length} nf=1",
        ".control", "set num_threads=1", "op",
        f"let id_direct = abs(@m.x1.m{model}[id]) / 21", "print id_direct", ".endc", ".end", ""])
    direct = spice.run(deck)["id_direct"]
    table = lookup("point", f"{device}_g5v0d10v5", "tt", length, 1.65, 0, 1.5, 21)["id"]
    print(f"{device} L {length}: table {table:.4e} A/um, direct {direct:.4e} A/um")
    assert table == pytest.approx(direct, rel=0.03)


def test_gate_capacitance_against_ac():
    """cgg holds the overlap parts: Im(i_gate) / (2 pi f v) of an AC run at the table width."""
    header, names, rows = read_table("nfet_g5v0d10v5_tt.tsv")
    width = sweep_value(header, "width")[0]
    frequency = 1e6
    deck = "\n".join([
        "gate capacitance", spice.header().rstrip("\n"),
        "vd d 0 1.65", "vg g 0 dc 1.2 ac 1",
        f"x1 d g 0 0 sky130_fd_pr__nfet_g5v0d10v5 w={width} l=0.5 nf=1",
        ".control", "set num_threads=1", "op",
        "let cgg_op = @m.x1.msky130_fd_pr__nfet_g5v0d10v5[cgg]", "print cgg_op",
        f"ac lin 1 {frequency} {frequency}",
        f"let cgg_ac = -imag(i(vg)) / (2 * pi * {frequency})", "print cgg_ac", ".endc", ".end", ""])
    figures = spice.run(deck)
    measured = figures["cgg_ac"] / width
    table = lookup("point", "nfet_g5v0d10v5", "tt", 0.5, 1.65, 0, 1.2)["cgg"]
    # the operating point's own cgg leaves out the overlap parts
    intrinsic = figures["cgg_op"] / width
    print(f"cgg table {table:.4e} F/um, ac {measured:.4e} F/um, op cgg alone {intrinsic:.4e} F/um")
    assert table == pytest.approx(measured, rel=0.03)
    assert intrinsic < 0.8 * measured


@pytest.mark.parametrize("device,length", [("nfet", 0.5), ("pfet", 1)])
def test_gamma_against_total_noise_at_1ghz(device, length):
    """The table takes the flicker part out at 100 MHz; at 1 GHz it is a tenth, so the total comes close."""
    sign = 1 if device == "nfet" else -1
    model = f"sky130_fd_pr__{device}_g5v0d10v5"
    point = lookup("at_gm_over_id", f"{device}_g5v0d10v5", "tt", length, 1.65, 0, 15)
    table = lookup("gamma", f"{device}_g5v0d10v5", "tt", length, 15)
    deck = "\n".join([
        "drain noise", spice.header().rstrip("\n"),
        f"vg g 0 dc {sign * point['vgs']:.6f} ac 1", f"vd dd 0 {sign * 1.65}", "vam dd d 0",
        f"x1 d g 0 0 {model} w=21 l={length} nf=1", "h1 o 0 vam 1",
        ".control", "set num_threads=1", "noise v(o) vg lin 1 1e9 1e9",
        f"let gamma_total = onoise_spectrum^2 / (4 * {BOLTZMANN} * 300.15 * abs(@m.x1.m{model}[gm]))",
        "print gamma_total", ".endc", ".end", ""])
    total = spice.run(deck)["gamma_total"]
    print(f"{device} L {length} gm/ID 15: table gamma {table:.4f}, total at 1 GHz {total:.4f}")
    assert total == pytest.approx(table, rel=0.10)


def test_noise_factor_at_body_bias():
    """The input pair's device at VDS 0.4 and VSB 0.86 (nfet L 0.5, W 11.7, m 8, near 100 uA):
    gamma / (1 - flicker share) from the table against S_id / (4 k T gm) of a direct .noise at 100 MHz."""
    model = "sky130_fd_pr__nfet_g5v0d10v5"
    body = ["vs s 0 0.86", "vd dd 0 1.26", "vam dd d 0", f"x1 d g s 0 {model} w=11.7 l=0.5 nf=1 m=8"]

    # VGS at 100 uA from a 1 mV sweep
    deck = "\n".join(["noise bias", spice.header().rstrip("\n"), *body, "vg g s 0",
                      ".control", "set num_threads=1", "dc vg 0.5 2 0.001",
                      "meas dc vgs_bias when i(vam)=100e-6", "print vgs_bias", ".endc", ".end", ""])
    vgs = spice.run(deck)["vgs_bias"]

    # onoise_spectrum is a density in V/rtHz, and the H source turns the drain current into volts
    deck = "\n".join([
        "drain noise at body bias", spice.header().rstrip("\n"), *body,
        f"vg g s dc {vgs:.6f} ac 1", "h1 o 0 vam 1",
        ".control", "set num_threads=1", "noise v(o) vg lin 1 1e8 1e8 1",
        "let drain_noise = onoise_spectrum^2",
        f"let id_bias = abs(@m.x1.m{model}[id])", f"let gm_bias = abs(@m.x1.m{model}[gm])",
        "print drain_noise id_bias gm_bias", ".endc", ".end", ""])
    figures = spice.run(deck)
    direct = figures["drain_noise"] / (4 * BOLTZMANN * 300.15 * figures["gm_bias"])
    gm_over_id = figures["gm_bias"] / figures["id_bias"]

    arguments = ("nfet_g5v0d10v5", "tt", 0.5, gm_over_id)
    gamma = lookup("gamma", *arguments, 0.4, 0.86)
    share = lookup("flicker_share", *arguments, 0.4, 0.86)
    table = gamma / (1 - share)
    unbiased = lookup("gamma", *arguments) / (1 - lookup("flicker_share", *arguments))
    print(f"VGS {vgs:.4f} V, id {1e6 * figures['id_bias']:.1f} uA, gm/ID {gm_over_id:.2f}: direct {direct:.4f}, "
          f"table {table:.4f} (gamma {gamma:.4f}, flicker share {share:.4f}), ratio {table / direct:.4f}; "
          f"table at VDS 1.65 and VSB 0 {unbiased:.4f}")
    assert table == pytest.approx(direct, rel=0.10)


@pytest.mark.parametrize("process,seed,mismatch", [("tt", 1, False), ("ss", 7, True)])
def test_header_matches_spice_py(process, seed, mismatch):
    script = (f"source {os.path.join(ROOT, 'lib', 'floz', 'util.tcl')}\n"
              f"source {os.path.join(ROOT, 'lib', 'floz', 'ngspice.tcl')}\n"
              f"puts -nonewline [floz::ngspice::header {process} 27 -seed {seed} -mismatch {int(mismatch)}]\n")
    result = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True)
    assert result.stdout == spice.header(process=process, temp=27, seed=seed, mismatch=mismatch)


# Operating points of the comparator's devices: name, device, L, finger width (nf 1), VDS
# ("gate" for a diode), VSB (magnitudes) and drain current in A
OPERATING_POINTS = [
    ("input_pair", "nfet", 0.5, 21, 0.37, 0.86, 100e-6),
    ("nmos_cascode", "nfet", 0.5, 10, 0.58, 1.26, 100e-6),
    ("pmos_load", "pfet", 1, 10, 0.75, 0, 100e-6),
    ("pmos_cascode", "pfet", 0.5, 10.7, 0.70, 0.75, 100e-6),
    ("pmos_bias_diode", "pfet", 2, 1.1, "gate", 0, 10e-6),
    ("cmfb_pair", "nfet", 1, 9.5, 2.57, 0.73, 9.3e-6),
    ("nmos_bias_diode", "nfet", 1, 4.4, "gate", 0, 10e-6),
]

# Known misses, each with what was measured
MISSES = {
    "pmos_bias_diode": "the pfet's per-micron current peaks near W 1.1 um in strong inversion, "
                       "between the width nodes 1 and 1.2 um; id reads 1.9 % low, 11 mV of VGS at gm/ID 1.75",
}


def operating_point_lines(index, case, gate):
    """Sources and the device of one case, its source at VSB above the grounded body."""
    name, device, length, width, vds, vsb, current = case
    sign = 1 if device == "nfet" else -1
    lines = [f"vs{index} s{index} 0 {sign * vsb}"]
    drain = f"g{index}" if vds == "gate" else f"d{index}"
    if vds != "gate":
        lines.append(f"vd{index} d{index} 0 {sign * (vsb + vds)}")
    lines.append(gate)
    lines.append(f"x{index} {drain} g{index} s{index} 0 sky130_fd_pr__{device}_g5v0d10v5 w={width} l={length} nf=1")
    return lines


def operating_point_vector(index, case, quantity):
    return f"@m.x{index}.msky130_fd_pr__{case[1]}_g5v0d10v5[{quantity}]"


@pytest.fixture(scope="module")
def operating_points(tmp_path_factory):
    """Each case simulated at the VGS that gives its current, and the tt table at that bias."""
    # VGS of every case from a 1 mV sweep, interpolated in log(id)
    lines = ["operating points, sweep", spice.header().rstrip("\n"), "vx x 0 0"]
    for index, case in enumerate(OPERATING_POINTS):
        sign = 1 if case[1] == "nfet" else -1
        lines += operating_point_lines(index, case, f"eg{index} g{index} s{index} x 0 {sign}")
    lines += [".control", "set num_threads=1", "set wr_singlescale", "set wr_vecnames",
              "save " + " ".join(operating_point_vector(index, case, "id")
                                 for index, case in enumerate(OPERATING_POINTS)),
              "dc vx 0 3.3 0.001", "wrdata sweep.dat all", ".endc", ".end"]
    folder = tmp_path_factory.mktemp("operating_points")
    (folder / "run.sp").write_text("\n".join(lines) + "\n")
    (folder / ".spiceinit").write_text("\n".join(spice.INIT) + "\n")
    run = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True,
                         env=dict(os.environ, SPICE_USERINIT_DIR=str(folder)))
    assert run.returncode == 0, run.stdout[-2000:] + run.stderr[-2000:]
    with open(folder / "sweep.dat") as handle:
        names = handle.readline().split()
        data = np.loadtxt(handle)
    voltages = []
    for index, case in enumerate(OPERATING_POINTS):
        currents = np.abs(data[:, names.index(operating_point_vector(index, case, "id"))])
        sweep = data[:, 0]
        upper = int(np.searchsorted(currents, case[6]))
        assert 0 < upper < len(sweep) and (np.diff(currents) > 0).all(), case[0]
        share = (math.log(case[6]) - math.log(currents[upper - 1])) / \
            (math.log(currents[upper]) - math.log(currents[upper - 1]))
        voltages.append(sweep[upper - 1] + share * (sweep[upper] - sweep[upper - 1]))

    # id and gm there from an operating point
    lines = ["operating points", spice.header().rstrip("\n")]
    for index, case in enumerate(OPERATING_POINTS):
        sign = 1 if case[1] == "nfet" else -1
        lines += operating_point_lines(index, case, f"vg{index} g{index} s{index} {sign * voltages[index]:.9f}")
    lines += [".control", "set num_threads=1", "op"]
    for index, case in enumerate(OPERATING_POINTS):
        lines += [f"let id_{index} = abs({operating_point_vector(index, case, 'id')})",
                  f"let gm_{index} = abs({operating_point_vector(index, case, 'gm')})",
                  f"print id_{index} gm_{index}"]
    lines += [".endc", ".end"]
    figures = spice.run("\n".join(lines) + "\n")

    # the table at the simulated bias, and the VGS at which it gives the simulated current
    script = """
proc table_vgs {device corner l vds vsb finger current} {
    set low 0.0
    set high 3.3
    for {set step 0} {$step < 60} {incr step} {
        set vgs [expr {($low + $high) / 2.0}]
        set drain [expr {$vds eq "gate" ? $vgs : $vds}]
        set id [dict get [floz::gmid::point $device $corner $l $drain $vsb $vgs $finger] id]
        if {$finger * $id > $current} { set high $vgs } else { set low $vgs }
    }
    return [expr {($low + $high) / 2.0}]
}
"""
    results = {}
    for index, case in enumerate(OPERATING_POINTS):
        name, device, length, width, vds, vsb, current = case
        vgs = voltages[index]
        drain = vgs if vds == "gate" else vds
        for corner in ("tt", "ss"):
            script += (f"set p [floz::gmid::point {device}_g5v0d10v5 {corner} {length} {drain} {vsb} {vgs} {width}]\n"
                       f"puts \"{name} {corner} [dict get $p id] [dict get $p gm] "
                       f"[table_vgs {device}_g5v0d10v5 {corner} {length} {vds} {vsb} {width} {figures[f'id_{index}']}]\"\n")
        results[name] = {"vgs": vgs, "id": figures[f"id_{index}"], "gm": figures[f"gm_{index}"], "width": width}
    for line in tcl(script):
        name, corner, density, gm_density, table_vgs = line.split()
        entry = results[name]
        entry[corner] = {
            "id_error": entry["width"] * float(density) / entry["id"] - 1,
            "gm_error": entry["width"] * float(gm_density) / entry["gm"] - 1,
            "vgs_error_mv": 1e3 * (float(table_vgs) - entry["vgs"]),
        }
    return results


@pytest.mark.parametrize("name", [
    pytest.param(case[0], marks=pytest.mark.xfail(strict=True, reason=MISSES[case[0]]))
    if case[0] in MISSES else case[0] for case in OPERATING_POINTS])
def test_operating_point_accuracy(operating_points, name):
    """The tt table at a device's simulated bias and finger width: id within a factor of two,
    and the VGS that it gives for the simulated current within 10 mV. The ss table's distance
    shows what a lookup of the wrong corner would look like."""
    entry = operating_points[name]
    tt, ss = entry["tt"], entry["ss"]
    print(f"{name}: VGS {entry['vgs']:.4f} V, gm/ID {entry['gm'] / entry['id']:.2f}; "
          f"tt id {100 * tt['id_error']:+.1f} %, gm {100 * tt['gm_error']:+.1f} %, VGS {tt['vgs_error_mv']:+.1f} mV; "
          f"ss VGS {ss['vgs_error_mv']:+.1f} mV")
    assert 0.5 < 1 + tt["id_error"] < 2
    assert abs(tt["vgs_error_mv"]) < 10


@pytest.mark.parametrize("device,vgs,vsb", [("nfet", 3.3, 0), ("nfet", 1.65, 1.65), ("pfet", 1.65, 1.65)])
def test_switch_conductance_against_direct_op(device, vgs, vsb):
    """The switch table's id/vds against i(vd) / vds of a 5 um device at VDS 0.05 V, with the body at
    its rail (0 for the nfet, 3.3 V for the pfet) and the source at the signal, as a transmission gate sees it."""
    name = f"{device}_g5v0d10v5"
    if not os.path.exists(os.path.join(TABLES, f"{name}_tt_switch.tsv")):
        subprocess.run([os.path.join(ROOT, "floz"), "tables"], cwd=ROOT, check=True)
    header, names, rows = read_table(f"{name}_tt_switch.tsv")
    width = sweep_value(header, "width")[0]
    vds = sweep_value(header, "vds")[0]
    assert (width, vds) == (5, 0.05)

    sign = 1 if device == "nfet" else -1
    body = 0.0 if device == "nfet" else 3.3
    source = body + sign * vsb
    deck = "\n".join([
        "switch on-conductance", spice.header().rstrip("\n"),
        f"vb b 0 {body}", f"vs s 0 {source:.6f}", f"vd d 0 {source + sign * vds:.6f}", f"vg g 0 {source + sign * vgs:.6f}",
        f"x1 d g s b sky130_fd_pr__{name} w={width} l=0.5 nf=1",
        ".control", "set num_threads=1", "op",
        f"let conductance_direct = abs(i(vd)) / {vds} / {width}", "print conductance_direct", ".endc", ".end", ""])
    direct = spice.run(deck)["conductance_direct"]
    table = lookup("switch_conductance", name, "tt", vgs, vsb)
    print(f"{device} VGS {vgs} VSB {vsb}: table {table:.5e} S/um, direct {direct:.5e} S/um, "
          f"ratio {table / direct:.4f}")
    assert table == pytest.approx(direct, rel=0.02)


def card_junction(device):
    """cjs, cjsws and cjswgs of a device's first model card, as numbers at tt, where the corner factor is 1."""
    path = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined", "continuous", "models_fet.spice")
    with open(path) as handle:
        text = handle.read()
    start = text.index(f".subckt  sky130_fd_pr__{device} ")
    block = text[start:text.index(f".ends sky130_fd_pr__{device}", start)]
    values = {}
    for key in ("cjs", "cjsws", "cjswgs"):
        match = re.search(rf"\b{key}\s*=\s*\{{?\s*([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)", block)
        values[key] = float(match.group(1))
    return values


@pytest.mark.parametrize("device,finger,reverse", [("nfet", 5, 1.65), ("pfet", 5, 1.65), ("nfet", 1, 0)])
def test_junction_against_direct_ac(device, finger, reverse):
    """The junction table against Im(i_drain) / (2 pi f) at 1 MHz of a device with the drain's AD and PD,
    less that of the same device without them, with body, source and gate at the rail (0 for the nfet,
    3.3 V for the pfet). Without them is AD = 0 and PD = w, as the table has it. The AD = PD = 0 form is
    printed beside it, because permod 1 turns PD = 0 into a negative sidewall at exactly zero bias."""
    name = f"{device}_g5v0d10v5"
    if not os.path.exists(os.path.join(TABLES, f"{name}_tt_junction.tsv")):
        subprocess.run([os.path.join(ROOT, "floz"), "tables"], cwd=ROOT, check=True)
    header, names, rows = read_table(f"{name}_tt_junction.tsv")
    diffusion = sweep_value(header, "diffusion")[0]
    assert diffusion == 0.29

    sign = 1 if device == "nfet" else -1
    rail = 0.0 if device == "nfet" else 3.3
    area = finger * diffusion
    perimeter = 2 * (finger + diffusion)
    frequency = 1e6
    forms = {"with": f"ad={area:.6g} pd={perimeter:.6g}", "bare": f"ad=0 pd={finger}", "zero": "ad=0 pd=0"}
    lines = ["drain junction", spice.header().rstrip("\n"), f"vb b 0 {rail}"]
    for form, geometry in forms.items():
        lines += [f"v{form} d{form} 0 dc {rail + sign * reverse:.6f} ac 1",
                  f"x{form} d{form} b b b sky130_fd_pr__{name} w={finger} l=0.5 nf=1 {geometry} as=0 ps=0"]
    lines += [".control", "set num_threads=1", f"ac lin 1 {frequency} {frequency}"]
    for form in forms:
        lines += [f"let c_{form} = -imag(i(v{form})) / (2 * pi * {frequency})", f"print c_{form}"]
    lines += [".endc", ".end", ""]
    figures = spice.run("\n".join(lines))
    direct = (figures["c_with"] - figures["c_bare"]) / finger
    literal = (figures["c_with"] - figures["c_zero"]) / finger
    table = lookup("junction", name, "tt", finger, reverse)
    edge = lookup("junction", name, "tt", finger, reverse, "gate_edge")
    print(f"{device} {finger} um at {reverse} V: table {table:.4e} F/um, direct {direct:.4e} F/um, "
          f"ratio {table / direct:.4f}; with AD = PD = 0 as the bare device {literal:.4e} F/um; "
          f"gate edge {edge:.4e} F/um")
    if device == "nfet":
        card = card_junction(name)
        zero = card["cjs"] * area * 1e-12 + card["cjsws"] * (perimeter - finger) * 1e-6
        print(f"nfet {finger} um at 0 V: card cjs {card['cjs']:.4g} F/m2 and cjsws {card['cjsws']:.4g} F/m give "
              f"{zero / finger:.4e} F/um, the table {lookup('junction', name, 'tt', finger, 0):.4e} F/um; "
              f"card cjswgs {card['cjswgs'] * 1e-6:.4e} F/um, the table's gate edge "
              f"{lookup('junction', name, 'tt', finger, 0, 'gate_edge'):.4e} F/um")
    assert table == pytest.approx(direct, rel=0.03)
