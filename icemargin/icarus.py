"""Icarus Verilog runs."""
import os
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_VERILOG = PDK_ROOT / "sky130A" / "libs.ref" / "sky130_fd_sc_hd" / "verilog"
KIT_MODELS = (KIT_VERILOG / "primitives.v", KIT_VERILOG / "sky130_fd_sc_hd.v")
KIT_DEFINES = {"FUNCTIONAL": None, "UNIT_DELAY": ""}

CONTROL_SYNTH = ROOT / "build" / "control" / "icemargin_control_synth.v"
MODEL_FOLDER = ROOT / "model"
MODEL_SOURCE = MODEL_FOLDER / "icemargin_model.sv"


class IcarusError(RuntimeError):
    pass


def tool(name):
    path = shutil.which(name)
    if path is None:
        raise IcarusError(f"{name} is not on the path")
    return path


def kit_models():
    """The kit's functional cell models, which have zero delay."""
    for path in KIT_MODELS:
        if not path.is_file():
            raise IcarusError(f"missing kit model {path}")
    return list(KIT_MODELS)


def compile_sources(sources, output, include_dirs=(), defines=None, top=None, kit=True, log=None):
    """Compile sources into a vvp file; the kit's models come first when kit is set."""
    files = (kit_models() if kit else []) + [Path(source) for source in sources]
    for path in files:
        if not path.is_file():
            raise IcarusError(f"missing source {path}")
    for folder in include_dirs:
        if not Path(folder).is_dir():
            raise IcarusError(f"missing include folder {folder}")

    # build the command line
    command = [tool("iverilog"), "-g2012", "-o", str(output)]
    all_defines = dict(KIT_DEFINES) if kit else {}
    all_defines.update(defines or {})
    for name, value in all_defines.items():
        command.append(f"-D{name}" if value is None else f"-D{name}={value}")
    for folder in include_dirs:
        command.append(f"-I{folder}")
    if top:
        command += ["-s", top]
    command += [str(path) for path in files]

    # compile and keep the log
    result = subprocess.run(command, capture_output=True, text=True)
    text = result.stdout + result.stderr
    if log is not None:
        Path(log).write_text(" ".join(command) + "\n" + text)
    if result.returncode != 0 or not Path(output).is_file():
        raise IcarusError(f"iverilog failed (exit {result.returncode}): {text.strip()[:2000]}")
    return text


def run(compiled, cwd=None, arguments=(), log=None, timeout=600):
    """Run a compiled design with vvp and return its output."""
    compiled = Path(compiled)
    if not compiled.is_file():
        raise IcarusError(f"missing compiled design {compiled}")
    command = [tool("vvp"), "-n", str(compiled), *arguments]
    try:
        result = subprocess.run(command, capture_output=True, text=True, cwd=cwd, timeout=timeout)
    except subprocess.TimeoutExpired:
        raise IcarusError(f"vvp timed out after {timeout} s on {compiled.name}") from None
    text = result.stdout + result.stderr
    if log is not None:
        Path(log).write_text(text)
    if result.returncode != 0:
        raise IcarusError(f"vvp failed (exit {result.returncode}) on {compiled.name}: {text.strip()[-2000:]}")
    for line in text.splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "fatal" in lowered or ": error:" in lowered:
            raise IcarusError(f"vvp reported an error on {compiled.name}: {line.strip()}")
    return text


def model_sources():
    """Sources of the macro model: the synthesised control and the real-number model."""
    for path in (CONTROL_SYNTH, MODEL_SOURCE):
        if not path.is_file():
            hint = " (run make control)" if path == CONTROL_SYNTH else ""
            raise IcarusError(f"missing {path}{hint}")
    return [CONTROL_SYNTH, MODEL_SOURCE]
