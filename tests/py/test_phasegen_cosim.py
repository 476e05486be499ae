"""The Verilog phase generator through d_cosim held to the XSPICE one, edge by edge, at tt and 27 C.

Both tran benches run floz_azcomp's schematic with the kit's models. Every pin edge of periods 1 and
2 and the two capture edges after 50 ns must agree within 20 ps. Copies of the Verilog with two
phases swapped and with a gap doubled are built and must fail the comparison.
"""
import concurrent.futures
import glob
import os
import re
import shutil
import subprocess
import tempfile

import pytest

import spice

ROOT = spice.ROOT
VERILOG = os.path.join(ROOT, "digital", "phasegen.v")
LIBRARY = os.path.join(ROOT, "build", "cosim", "phasegen.so")
TOLERANCE_NS = 0.020

PINS = ["phi_az", "phi_azd", "phi_smp", "strobe"]
EDGES = [f"{pin}_{edge}{k}_ns" for k in (1, 2) for pin in PINS for edge in ("rise", "fall")]
EDGES += ["captured_rise_ns", "captured_fall_ns"]


def compare_edges(reference, other, tolerance=TOLERANCE_NS):
    """Lines naming each edge that is missing from either run or differs by more than the tolerance."""
    misses = []
    for name in EDGES:
        if name not in reference or name not in other:
            misses.append(f"{name}: missing from the {'XSPICE' if name not in reference else 'Verilog'} run")
        elif abs(other[name] - reference[name]) > tolerance:
            misses.append(f"{name}: {other[name]:.4f} ns against {reference[name]:.4f} ns")
    return misses


def deck(bench, library=LIBRARY):
    """A tran bench at tt and 27 C as signoff writes it, with the cells' schematics."""
    with open(os.path.join(ROOT, "benches", bench)) as handle:
        title, body = handle.read().split("\n", 1)
    cells = []
    for path in sorted(glob.glob(os.path.join(ROOT, "cells", "*.spice"))):
        with open(path) as handle:
            cells.append(handle.read())
    text = "\n".join([title, spice.header("tt", 27), ".param vdd=3.3", *cells, spice.inline_benches(body)])
    return text.replace("$ROOT/build/cosim/phasegen.so", library)


def edges_of(bench, library=LIBRARY, clean=True):
    """The figures of a run; a reference run with an ngspice error fails, a broken copy may have one."""
    if clean:
        return spice.run(deck(bench, library), 300)
    code, output = spice.execute(deck(bench, library), 300)
    return spice.figures_of(output)


def build(verilog_text, folder):
    """The d_cosim library of a copy of the Verilog, by the project's make target."""
    source = os.path.join(folder, "phasegen.v")
    with open(source, "w") as handle:
        handle.write(verilog_text)
    cosim = os.path.join(folder, "cosim")
    result = subprocess.run(["make", "-s", "cosim", f"PHASEGEN={source}", f"COSIM={cosim}"], cwd=ROOT,
                            capture_output=True, text=True, timeout=600)
    assert result.returncode == 0, result.stdout + result.stderr
    return os.path.join(cosim, "phasegen.so")


def verilog():
    with open(VERILOG) as handle:
        return handle.read()


def swapped_pair():
    """PHI_AZ and PHI_AZD swapped in the port list, which d_cosim maps by order."""
    text = verilog()
    first, second = "    output reg phi_az,\n", "    output reg phi_azd,\n"
    assert text.count(first) == 1 and text.count(second) == 1
    return text.replace(first + second, second + first)


def doubled_gap():
    text, count = re.subn(r"parameter integer GAP_SMP = 1000", "parameter integer GAP_SMP = 2000", verilog())
    assert count == 1
    return text


def mutant_edges(make_text):
    folder = tempfile.mkdtemp(prefix="floz_cosim_")
    try:
        return edges_of("tran_cosim.sp", build(make_text(), folder), clean=False)
    finally:
        shutil.rmtree(folder, ignore_errors=True)


@pytest.fixture(scope="module")
def runs():
    if not os.path.exists(LIBRARY):
        pytest.fail(f"{LIBRARY} is missing: make cosim builds it")
    with concurrent.futures.ThreadPoolExecutor(max_workers=2) as pool:
        jobs = {
            "xspice": pool.submit(edges_of, "tran.sp"),
            "verilog": pool.submit(edges_of, "tran_cosim.sp"),
            "swapped": pool.submit(mutant_edges, swapped_pair),
            "doubled": pool.submit(mutant_edges, doubled_gap),
        }
        return {name: job.result() for name, job in jobs.items()}


def test_generators_agree(runs):
    misses = compare_edges(runs["xspice"], runs["verilog"])
    assert not misses, misses
    largest = max(abs(runs["verilog"][name] - runs["xspice"][name]) for name in EDGES)
    print(f"largest edge difference {1000 * largest:.2f} ps over {len(EDGES)} edges")


def test_both_decide_alike(runs):
    assert runs["xspice"]["bad_decisions"] == 0
    assert runs["verilog"]["bad_decisions"] == 0


def test_swapped_pair_fails(runs):
    misses = compare_edges(runs["xspice"], runs["swapped"])
    print("\n".join(misses))
    assert any(name.startswith("phi_az_fall") for name in misses), misses


def test_doubled_gap_fails(runs):
    misses = compare_edges(runs["xspice"], runs["doubled"])
    print("\n".join(misses))
    assert any(name.startswith("phi_smp_rise") for name in misses), misses


def test_build_has_no_native_flags():
    """gcc 12 miscompiles under -march=native on some hosts."""
    made = glob.glob(os.path.join(ROOT, "build", "cosim", "phasegen_obj_dir", "*.mk"))
    assert made, "make cosim left no Verilator make files"
    for path in made + [os.path.join(ROOT, "build", "cosim", "vlnggen.log")]:
        with open(path) as handle:
            assert "-march=native" not in handle.read(), path


# the comparison alone, on made-up edges

def edges(shift=0.0, name=None):
    values = {edge: 10.0 + index for index, edge in enumerate(EDGES)}
    if name:
        values[name] += shift
    return values


@pytest.mark.parametrize("shift", [0.019, -0.019])
def test_inside_tolerance_passes(shift):
    assert compare_edges(edges(), edges(shift, "strobe_rise2_ns")) == []
    assert compare_edges(edges(shift, "strobe_rise2_ns"), edges()) == []


@pytest.mark.parametrize("shift", [0.021, -0.021])
def test_past_tolerance_fails(shift):
    assert len(compare_edges(edges(), edges(shift, "phi_azd_fall1_ns"))) == 1
    assert len(compare_edges(edges(shift, "phi_azd_fall1_ns"), edges())) == 1


@pytest.mark.parametrize("side", ["reference", "other"])
def test_missing_edge_fails(side):
    short = edges()
    del short["captured_fall_ns"]
    pair = (short, edges()) if side == "reference" else (edges(), short)
    assert compare_edges(*pair) == [
        f"captured_fall_ns: missing from the {'XSPICE' if side == 'reference' else 'Verilog'} run"]


def test_garbled_output_fails():
    """A printed edge that is no number stops the reading of the run."""
    with pytest.raises(ValueError):
        spice.figures_of("phi_az_rise1_ns = 26.35\nphi_az_fall1_ns = nan(garbled)\n")


# the build

def make_cosim(source):
    with tempfile.TemporaryDirectory(prefix="floz_cosim_") as folder:
        result = subprocess.run(["make", "-s", "cosim", f"PHASEGEN={source}", f"COSIM={folder}/cosim"],
                                cwd=ROOT, capture_output=True, text=True, timeout=600)
        built = os.path.exists(os.path.join(folder, "cosim", "phasegen.so"))
    return result.returncode, built, result.stdout + result.stderr


def test_garbled_verilog_builds_nothing():
    """vlnggen exits 0 when Verilator stops, so make cosim must fail on the missing library."""
    with tempfile.TemporaryDirectory(prefix="floz_garbled_") as folder:
        source = os.path.join(folder, "phasegen.v")
        text = verilog()
        with open(source, "w") as handle:
            handle.write(text[: len(text) // 2])
        code, built, output = make_cosim(source)
    assert code != 0 and not built, output
    assert "vlnggen made no" in output, output


def test_missing_verilog_builds_nothing():
    code, built, output = make_cosim(os.path.join(ROOT, "digital", "no_such_phasegen.v"))
    assert code != 0 and not built, output
