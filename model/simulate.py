"""Runs of the model's SPICE decks and of the model itself in Icarus."""
import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "benches" / "model"
SOURCES = sorted((ROOT / "model").glob("*.sv")) + [ROOT / "rtl" / "trim_ctrl.sv"]
WORD = ".param b0=0 b1=0 b2=0 b3=0 b4=0\n"


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise RuntimeError(f"{name} is not set")
    return value


def work_folder(default):
    work = Path(os.environ.get("SIGNOFF_DIR", default)).resolve()
    work.mkdir(parents=True, exist_ok=True)
    return work


def run(command, log, work):
    with open(work / log, "w") as handle:
        result = subprocess.run(command, cwd=work, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
        handle.write(result.stdout)
    if result.returncode != 0:
        raise RuntimeError(f"{' '.join(command)} failed, see {log}:\n{result.stdout[-2000:]}")
    return result.stdout


def spice(name, work, word=None, values=None, tag=None):
    """Runs benches/model/NAME.sp with the corner's models and cells, and returns its printout.

    word sets the deck's gain bits b0 to b4, and values adds parameters that the
    deck uses but leaves to its caller."""
    tag = tag or name
    title, body = (DECKS / f"{name}.sp").read_text().split("\n", 1)
    lines = [title, f".include {environment('SIGNOFF_HEADER')}", f".include {environment('SIGNOFF_NETLIST')}"]
    if word is not None:
        if WORD not in body:
            raise RuntimeError(f"{name}.sp holds no gain word to set")
        body = body.replace(WORD, "")
        lines += [f".param b{bit}={(word >> bit) & 1}" for bit in range(5)]
    for key, value in (values or {}).items():
        lines.append(f".param {key}={value}")
    deck = "\n".join(lines) + "\n" + body.replace("$ROOT", str(ROOT))
    (work / f"{tag}.sp").write_text(deck)
    return run(["ngspice", "-b", f"{tag}.sp"], f"{tag}.log", work)


def icarus(top, parameters, work, tag=None):
    """Compiles the model with top as its bench, parameters set with -P, and returns what it printed."""
    tag = tag or top
    image = work / f"{tag}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image), "-s", top]
    command += [f"-P{top}.{key}={value!r}" for key, value in parameters.items()]
    run(command + [str(path) for path in SOURCES], f"{tag}_compile.log", work)
    return run(["vvp", "-n", str(image)], f"{tag}.log", work)
