"""Run ngspice decks and read the figures they print."""
import os
import re
import subprocess
import tempfile

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")


def execute(deck_text, timeout=600):
    """Run a deck in its own folder with signoff's start-up lines; return its exit code and output."""
    with tempfile.TemporaryDirectory(prefix="floz_") as folder:
        path = os.path.join(folder, "run.sp")
        with open(path, "w") as handle:
            handle.write(deck_text)
        with open(os.path.join(folder, ".spiceinit"), "w") as handle:
            handle.write("\n".join(INIT) + "\n")
        environment = dict(os.environ, SPICE_USERINIT_DIR=folder)
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, capture_output=True,
                                text=True, timeout=timeout, env=environment)
    return result.returncode, result.stdout + result.stderr


def figures_of(output):
    """{name: value} of every 'name = value' line of an ngspice output."""
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def run_with_output(deck_text, timeout=600):
    """The figures of a run and its whole output; a failed run raises."""
    code, output = execute(deck_text, timeout)
    if code != 0 or re.search(r"^\s*Error", output, re.M):
        raise RuntimeError("ngspice failed:\n" + output[-3000:])
    return figures_of(output), output


def run(deck_text, timeout=600):
    """Run a deck in its own folder and return {name: value} of every 'name = value' line."""
    return run_with_output(deck_text, timeout)[0]


def bench_with_cell(bench_path, cell_path, vdd=3.3):
    """A bench deck as signoff would build it, with our own cell in place of the models."""
    with open(bench_path) as handle:
        title, body = handle.read().split("\n", 1)
    return "\n".join([title, f".param vdd={vdd}", f".include {os.path.abspath(cell_path)}", body])


# start-up lines of every run, as signoff writes them for this kit
INIT = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10", "set ngbehavior=hsa"]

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
    "rescap/res_{passive}.spice",
    "rescap/res_{passive}__lin.spice",
]

PASSIVE = {"nom": "typical", "high": "high", "low": "low"}


def header(process="tt", temp=27, seed=1, mismatch=False, res="nom", cap="nom"):
    """Model lines through the section's includes, as signoff writes them."""
    root = os.path.join(os.environ["PDK_ROOT"], "sky130A", "libs.tech", "combined")
    lines = [f".param MC_MM_SWITCH={1 if mismatch else 0}", ".param MC_PR_SWITCH=0",
             ".param corner_factor=1", ".param process_mc_factor=1", ".param mismatch_factor=1"]
    for name in MODEL_FILES:
        passive = f"{PASSIVE[res]}__cap_{PASSIVE[cap]}"
        path = os.path.join(root, name.format(process=process, res=res, cap=cap, passive=passive))
        if not os.path.exists(path):
            raise FileNotFoundError(path)
        lines.append(f".include {path}")
    lines += [f".option seed={seed}", f".temp {temp}"]
    return "\n".join(lines) + "\n"
