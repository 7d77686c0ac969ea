"""Compiling and running the real-number model in Icarus."""

import math
import os
import re
import shutil
import subprocess
from dataclasses import dataclass
from pathlib import Path

from rouqabench.sim import SimError

ROOT = Path(__file__).resolve().parent.parent
MODEL = ROOT / "model"
RTL = ROOT / "rtl"


class AssertionFailure(SimError):
    """A model run that finished but reported $error or a failed assertion."""


_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
_ERROR = re.compile(r"^\s*(ERROR:|Error:|.*[Aa]ssertion failed)")
_FATAL = re.compile(r"^\s*(FATAL:|(?i:vvp error)|.*internal error|Segmentation fault|Aborted)")


def model_sources(controller=True):
    """The model files in compile order, and the controller's when the top needs it."""
    params = MODEL / "rouqa_params.sv"
    if not params.is_file():
        raise SimError(f"no model file {params}")
    files = [params] + sorted(MODEL.glob("rnm_*.sv"))
    files += [MODEL / "rouqa_loop_model.sv"]
    if controller:
        files += controller_sources() + [MODEL / "rouqa_model.sv"]
    return files


def controller_sources():
    """The controller's files in the order of its file list."""
    listed = RTL / "rouqa_ctrl.f"
    if not listed.is_file():
        raise SimError(f"no controller file list {listed}")
    files = [ROOT / line.strip() for line in listed.read_text().splitlines()
             if line.strip() and not line.lstrip().startswith(("#", "//"))]
    if not files:
        raise SimError(f"{listed} names no file")
    return files


def _tool(name):
    path = shutil.which(name)
    if path is None:
        raise SimError(f"{name} is not installed or not on PATH")
    return path


def compile(folder, sources, top, name="sim", parameters=None, defines=None):
    """Compile with iverilog -g2012 into the run folder and return the vvp file."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    sources = [Path(path).resolve() for path in sources]
    missing = [str(path) for path in sources if not path.is_file()]
    if missing:
        raise SimError(f"missing source {', '.join(missing)}")
    output = folder / f"{name}.vvp"
    command = [_tool("iverilog"), "-g2012", "-o", str(output), "-s", top]
    for key, value in (parameters or {}).items():
        command.append(f"-P{top}.{key}={value}")
    for key, value in (defines or {}).items():
        command.append(f"-D{key}={value}")
    command += [str(path) for path in sources]
    done = subprocess.run(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.compile.log").write_text(done.stdout)
    if done.returncode != 0 or not output.is_file():
        lines = [line for line in done.stdout.splitlines() if "error" in line.lower()][:3]
        raise SimError(f"iverilog failed on {top} ({done.returncode}): {'; '.join(lines) or done.stdout[-300:]}; "
                       f"see {folder / (name + '.compile.log')}")
    return output


@dataclass
class Result:
    log: str
    figures: dict
    errors: list
    cpu_s: float


def simulate(vvp, folder, params=None, plusargs=(), name="sim"):
    """Run vvp with +params= and return its figures, its $error lines and its CPU seconds.

    A missing tool, a $fatal, a crash or a non-zero exit raises SimError; $error lines are
    returned for the caller to judge (run() raises on them).
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = [_tool("vvp"), "-n", str(Path(vvp).resolve())]
    if params is not None:
        params = Path(params).resolve()
        if not params.is_file():
            raise SimError(f"no params file {params}")
        command.append(f"+params={params}")
    command += [f"+{arg}" for arg in plusargs]
    log_path = folder / f"{name}.log"
    with open(log_path, "w") as log_file:
        child = subprocess.Popen(command, cwd=folder, stdin=subprocess.DEVNULL, stdout=log_file,
                                 stderr=subprocess.STDOUT)
        _, status, usage = os.wait4(child.pid, 0)
        child.returncode = os.waitstatus_to_exitcode(status)
    log = log_path.read_text()
    cpu = usage.ru_utime + usage.ru_stime
    figures, errors, fatal = judge(log)
    if child.returncode != 0 or fatal:
        raise SimError(f"{name}: vvp failed ({child.returncode}): {'; '.join(fatal[:3]) or log[-300:]}; see {log_path}")
    return Result(log, figures, errors, cpu)


def judge(log):
    """The figures, the $error lines and the fatal lines of a vvp log."""
    lines = log.splitlines()
    fatal = [line.strip() for line in lines if _FATAL.match(line)]
    errors = [line.strip() for line in lines if _ERROR.match(line)]
    figures = {}
    for line in lines:
        found = _FIGURE.match(line)
        if found:
            figures[found.group(1)] = float(found.group(2))
    return figures, errors, fatal


def run(sources, top, folder, params, plusargs=(), parameters=None, name="sim", need=()):
    """Compile and run one testbench; any failure, assertion or missing figure raises."""
    vvp = compile(folder, sources, top, name=name, parameters=parameters)
    result = simulate(vvp, folder, params=params, plusargs=plusargs, name=name)
    if result.errors:
        raise AssertionFailure(f"{name}: {len(result.errors)} error(s): {'; '.join(result.errors[:3])}")
    if not result.figures:
        raise SimError(f"{name}: the testbench printed no figure")
    missing = [key for key in need if key not in result.figures]
    if missing:
        raise SimError(f"{name}: no figure {', '.join(missing)}")
    return result


def _number(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise SimError(f"params value {value!r} is not a finite number")
    return f"{value:.9g}"


def params_text(values, title="parameters of the real-number model"):
    """The params file: one key a line, tables as one line for each code or band."""
    lines = [f"# {title}"]
    for key, value in values.items():
        if isinstance(value, str):
            lines.append(f"{key} {value}")
        elif isinstance(value, dict):
            for code, row in sorted(value.items()):
                lines.append(f"{key} {int(code)} " + " ".join(_number(item) for item in row))
        elif isinstance(value, (list, tuple)):
            lines.append(f"{key} " + " ".join(_number(item) for item in value))
        else:
            lines.append(f"{key} {_number(value)}")
    return "\n".join(lines) + "\n"


def write_params(path, values, title="parameters of the real-number model"):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(params_text(values, title))
    return path
