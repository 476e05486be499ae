"""digital/tb_phasegen.v under Icarus, by `make icarus`, on the Verilog and on changed copies of it."""
import os
import re
import subprocess
import tempfile

import pytest

import spice

ROOT = spice.ROOT
VERILOG = os.path.join(ROOT, "digital", "phasegen.v")
PATCH = os.path.join(ROOT, "tests", "faults", "no_nonoverlap_verilog.patch")
CHECKS = 155


def verilog():
    with open(VERILOG) as handle:
        return handle.read()


def bench(text=None, path=None):
    """(passed, exit code, output) of make icarus on a copy of the Verilog, or on a given path."""
    with tempfile.TemporaryDirectory(prefix="floz_icarus_") as folder:
        if path is None:
            path = os.path.join(folder, "phasegen.v")
            with open(path, "w") as handle:
                handle.write(text)
        result = subprocess.run(["make", "-s", "icarus", f"PHASEGEN={path}", f"ICARUS={folder}/run"],
                                cwd=ROOT, capture_output=True, text=True, timeout=120)
    output = result.stdout + result.stderr
    counts = re.search(r"^tb_phasegen: (\d+) passed, (\d+) failed$", output, re.M)
    return (int(counts.group(1)) if counts else None), result.returncode, output


def changed(old, new):
    text = verilog()
    assert text.count(old) == 1, old
    return text.replace(old, new)


def test_verilog_passes():
    passed, code, output = bench(verilog())
    assert code == 0, output
    assert passed == CHECKS, output
    assert "FAIL" not in output


@pytest.mark.parametrize("old, new, message", [
    ("GAP_ORDER = 500", "GAP_ORDER = 499", "gap_order, PHI_AZ to PHI_AZD falling in period 1: 499 ps is below"),
    ("GAP_SMP = 1000", "GAP_SMP = 999", "gap_smp, PHI_AZD falling to PHI_SMP in period 1: 999 ps is below"),
    ("GAP_AZ = 1000", "GAP_AZ = 999", "gap_az, PHI_SMP falling to PHI_AZ in period 1: 999 ps is below"),
    # STROBE rises 4650 ps after PHI_SMP less what GAP_SMP takes above 1000 ps
    ("GAP_SMP = 1000", "GAP_SMP = 1151", "STROBE after PHI_SMP in period 1: 4499 ps is below"),
])
def test_gap_just_below_least_fails(old, new, message):
    passed, code, output = bench(changed(old, new))
    assert code != 0, output
    assert message in output, output


@pytest.mark.parametrize("old, new", [("GAP_SMP = 1000", "GAP_SMP = 1150"),
                                      ("GAP_ORDER = 500", "GAP_ORDER = 501")])
def test_gap_at_or_above_least_passes(old, new):
    passed, code, output = bench(changed(old, new))
    assert code == 0 and passed == CHECKS, output


def test_swapped_pair_fails():
    """PHI_AZ and PHI_AZD exchanged at the outputs of the module."""
    text = verilog().replace("module phasegen #(", "module phasegen_core #(")
    text += """
module phasegen (input wire clock, input wire outp, output wire phi_az, output wire phi_azd,
                 output wire phi_smp, output wire strobe, output wire captured);
    phasegen_core core (.clock(clock), .outp(outp), .phi_az(phi_azd), .phi_azd(phi_az),
                        .phi_smp(phi_smp), .strobe(strobe), .captured(captured));
endmodule
"""
    passed, code, output = bench(text)
    assert code != 0, output
    assert "gap_order, PHI_AZ to PHI_AZD falling in period 1: -500 ps is below" in output, output


def test_capture_in_the_wrong_slot_fails():
    passed, code, output = bench(changed("always @(posedge a) captured", "always @(posedge b) captured"))
    assert code != 0, output
    assert "FAIL capture in period 2" in output, output


def test_planted_fault_fails():
    """tests/faults/no_nonoverlap_verilog.patch, applied to a copy as signoff plants it."""
    with tempfile.TemporaryDirectory(prefix="floz_patch_") as folder:
        os.makedirs(os.path.join(folder, "digital"))
        target = os.path.join(folder, "digital", "phasegen.v")
        with open(target, "w") as handle:
            handle.write(verilog())
        result = subprocess.run(["patch", "-p1", "-i", PATCH], cwd=folder, capture_output=True, text=True)
        assert result.returncode == 0, result.stdout + result.stderr
        with open(target) as handle:
            text = handle.read()
    passed, code, output = bench(text)
    assert code != 0, output
    assert "gap_smp, PHI_AZD falling to PHI_SMP in period 1: 200 ps is below its least value" in output


def test_missing_file_fails():
    passed, code, output = bench(path=os.path.join(ROOT, "digital", "no_such_phasegen.v"))
    assert code != 0 and passed is None, output


def test_garbled_file_fails():
    text = verilog()
    passed, code, output = bench(text[: len(text) // 2])
    assert code != 0 and passed is None, output


def test_other_module_fails():
    passed, code, output = bench(verilog().replace("module phasegen #(", "module phase_generator #("))
    assert code != 0 and passed is None, output
