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


SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3}

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
BENCHES = os.path.join(ROOT, "benches")
GENERATOR = os.path.join(BENCHES, "phasegen.sp")


def number(text):
    """A SPICE number with an optional scale suffix, such as 0.3127m."""
    match = re.fullmatch(r"([-+0-9.e]+)([fpnumk]?)", text.lower())
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def parameters(path):
    """{name: value} of the name=value words on a deck's .param lines."""
    values = {}
    with open(path) as handle:
        for line in handle:
            if line.startswith(".param"):
                text = re.sub(r"\s*=\s*", "=", line.split(None, 1)[1])
                for word in text.split():
                    name, value = word.split("=")
                    values[name] = number(value)
    return values


def inline_benches(text):
    """Each '.include NAME' of a file in benches/ replaced by its text, as signoff reads a deck."""

    def replace(match):
        with open(os.path.join(BENCHES, match.group(1))) as handle:
            return inline_benches(handle.read())

    return re.sub(r"^\.include (\w+\.sp)$", replace, text, flags=re.M)


def with_generator(text, generator=None):
    """The generator's text in place of a bench's relative include, and the benches' other includes
    read in, as signoff resolves them."""
    if generator is None:
        with open(GENERATOR) as handle:
            generator = handle.read()
    line = ".include phasegen.sp"
    assert text.count(line) == 1
    return inline_benches(text.replace(line, generator))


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


def bench_with_standin(bench_path, standin_path, cell_text, bench_edit=(), vdd=3.3):
    """A bench with a stand-in's text in place of the cell, the generator resolved and edits applied."""
    text = bench_with_cell(bench_path, standin_path, vdd)
    text = text.replace(f".include {os.path.abspath(standin_path)}", cell_text)
    text = with_generator(text)
    for old, new in bench_edit:
        assert text.count(old) == 1, old
        text = text.replace(old, new)
    return text
