"""Run ngspice decks and read the figures they print."""
import os
import re
import subprocess
import tempfile

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def run(deck_text, timeout=600):
    """Run a deck in its own folder and return {name: value} of every 'name = value' line."""
    with tempfile.TemporaryDirectory(prefix="floz_") as folder:
        path = os.path.join(folder, "run.sp")
        with open(path, "w") as handle:
            handle.write(deck_text)
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                                text=True, timeout=timeout)
    output = result.stdout + result.stderr
    if result.returncode != 0 or re.search(r"^\s*Error", output, re.M):
        raise RuntimeError("ngspice failed:\n" + output[-3000:])
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def bench_with_cell(bench_path, cell_path, vdd=3.3):
    """A bench deck as signoff would build it, with our own cell in place of the models."""
    with open(bench_path) as handle:
        title, body = handle.read().split("\n", 1)
    return "\n".join([title, f".param vdd={vdd}", f".include {os.path.abspath(cell_path)}", body])


MODEL_FILES = [
    "continuous/parameters_fet_{process}.spice",
    "continuous/parameters_res_{res}.spice",
    "continuous/parameters_cap_{cap}.spice",
    "continuous/models_global.spice",
    "continuous/models_fet.spice",
    "continuous/models_bjt.spice",
    "continuous/models_diodes.spice",
    "continuous/models_resistors.spice",
    "continuous/models_capacitors.spice",
    "corners/{process}.spice",
    "corners/{process}/specialized_cells.spice",
]


def header(process="tt", temp=27, seed=1, mismatch=False, res="nom", cap="nom"):
    """Model lines through the section's includes, as signoff writes them."""
    root = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    lines = [f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in MODEL_FILES:
        path = os.path.join(root, name.format(process=process, res=res, cap=cap))
        if not os.path.exists(path):
            raise FileNotFoundError(path)
        lines.append(f".include {path}")
    lines += [f".option seed={seed}", f".temp {temp}"]
    return "\n".join(lines) + "\n"
