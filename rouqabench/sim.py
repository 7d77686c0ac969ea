"""Running ngspice on the Rouqa blocks at one corner.

Under signoff the corner comes from the SIGNOFF_* variables, the header from
$SIGNOFF_HEADER and the cells from $SIGNOFF_NETLIST. Run by hand (make), the same
header is written here from the corner table of signoff/rouqa.limits.toml.
"""

import os
import re
import resource
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "rouqa.limits.toml"
PARAMS = ("rscale", "cscale", "cwire", "wire_div", "sigma_vt", "mismatch_samples")


class SimError(RuntimeError):
    """A simulation or measurement that could not give its figure."""


@dataclass
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    params: dict = field(default_factory=dict)

    def __getattr__(self, key):
        params = self.__dict__.get("params", {})
        if key in params:
            return params[key]
        raise AttributeError(key)


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "asap7").is_dir():
        raise SimError("PDK_ROOT does not hold the asap7 kit")
    return Path(root)


def corner(name=None, overrides=None):
    """The corner of this run: signoff's when it runs us, else the named row of the limits file."""
    if name is None and os.environ.get("SIGNOFF_CORNER"):
        env = os.environ
        params = {}
        for key in PARAMS:
            text = env.get("SIGNOFF_" + key.upper())
            if text is None:
                raise SimError(f"SIGNOFF_{key.upper()} is not set")
            params[key] = float(text)
        found = Corner(env["SIGNOFF_CORNER"], env["SIGNOFF_PROCESS"], float(env["SIGNOFF_VDD"]),
                       float(env["SIGNOFF_TEMP"]), params)
    else:
        table = tomllib.loads(LIMITS.read_text())
        rows = {row["name"]: row for row in table["corner"]}
        name = name or "tt"
        if name not in rows:
            raise SimError(f"no corner {name!r} in the limits file")
        row = rows[name]
        found = Corner(row["name"], row["process"], float(row["vdd"]), float(row["temp"]),
                       {key: float(value) for key, value in row["params"].items()})
    return with_overrides(found, overrides)


def with_overrides(found, overrides):
    """The corner with supply, temperature or parameters replaced (the corner is changed in place)."""
    for key, value in (overrides or {}).items():
        if key in ("vdd", "temp"):
            setattr(found, key, float(value))
        else:
            found.params[key] = float(value)
    return found


def header(where):
    """Models, temperature and parameters of a corner, as deck text."""
    if os.environ.get("SIGNOFF_HEADER") and os.environ.get("SIGNOFF_CORNER") == where.name:
        text = Path(os.environ["SIGNOFF_HEADER"]).read_text()
        # overrides (temperature sweeps, doubled wire) follow signoff's lines and win
        extra = [f".temp {where.temp:g}", f".param vdd={where.vdd:g}"]
        extra += [f".param {key}={value:g}" for key, value in where.params.items()]
        return text + "\n" + "\n".join(extra) + "\n"
    models = pdk_root() / "asap7" / "models" / "ngspice" / f"7nm_{where.process.upper()}.pm"
    if not models.is_file():
        raise SimError(f"no model file for process {where.process!r}")
    lines = [f"* corner {where.name}", f".include {models}", f".temp {where.temp:g}", f".param vdd={where.vdd:g}"]
    lines += [f".param {key}={value:g}" for key, value in where.params.items()]
    return "\n".join(lines) + "\n"


def netlist(cells):
    """The leaf cells, from signoff's netlist when it runs us."""
    given = os.environ.get("SIGNOFF_NETLIST")
    if given:
        text = Path(given).read_text()
        missing = [cell for cell in cells if not re.search(rf"^\.subckt\s+{cell}\s", text, re.M | re.I)]
        if missing:
            raise SimError(f"signoff's netlist lacks {', '.join(missing)}: add them to the bench's cell list")
        return f".include {given}\n"
    lines = []
    for cell in cells:
        path = ROOT / "circuits" / f"{cell}.sp"
        if not path.is_file():
            raise SimError(f"no circuit {path.relative_to(ROOT)}")
        lines.append(f".include {path}")
    return "\n".join(lines) + "\n"


def workers(most=None):
    """ngspice runs to keep side by side: one a core that this process may use."""
    cores = len(os.sched_getaffinity(0))
    return max(1, min(cores, most) if most else cores)


def pool_map(function, items):
    """function over items, one thread an item and as many side by side as workers() allows."""
    items = list(items)
    with ThreadPoolExecutor(workers(len(items))) as pool:
        return list(pool.map(function, items))


def cpu_seconds():
    """User and system CPU of the finished child processes (ngspice, iverilog, vvp)."""
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def bench_folder(name, build):
    """A bench's run folder: NAME under signoff's $SIGNOFF_DIR when it runs us, else the --build folder."""
    if os.environ.get("SIGNOFF_DIR"):
        return Path(os.environ["SIGNOFF_DIR"]) / name
    return build_folder(build)


def build_folder(name):
    """A run folder named on a bench's command line, which must lie under build/."""
    folder = (ROOT / name).resolve()
    base = (ROOT / "build").resolve()
    if not folder.is_relative_to(base) or folder == base:
        raise SimError(f"--build must name a folder under build/, not {name!r}")
    return folder


def include(path):
    """A level above the leaf cells (the loop top), which signoff does not supply."""
    path = ROOT / path
    if not path.is_file():
        raise SimError(f"no file {path.relative_to(ROOT)}")
    return f".include {path}\n"


_FAILED = re.compile(r"(^Error|error:|Timestep too small|simulation\(s\) aborted|doAnalyses|"
                     r"no such vector|measure .* failed|failed to converge|iteration limit reached|"
                     r"Fatal error|cannot open|could not find|unknown subckt|unknown model|"
                     r"Unable to find definition|Too few parameters)", re.I | re.M)
_FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\b", re.M)


@dataclass
class Run:
    folder: Path
    name: str
    log: str
    figures: dict

    def __getitem__(self, key):
        if key not in self.figures:
            raise SimError(f"{self.name}: no figure {key!r} in {self.folder / (self.name + '.log')}")
        return self.figures[key]

    def wave(self, stem):
        return read_wrdata(self.folder / f"{stem}.txt")


def run(deck, folder, name, may_fail=()):
    """Run one deck in its own folder; any ngspice error or failed measure raises SimError.

    may_fail lists measure names whose failure is an expected answer (for example no
    second edge in a search); they are left out of the figures.
    """
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    osdi = pdk_root() / "asap7" / "models" / "osdi" / "bsimcmg.osdi"
    (folder / ".spiceinit").write_text(f"osdi {osdi}\nset num_threads=1\n")
    if "num_threads=1" not in deck:
        raise SimError(f"{name}: every deck sets num_threads=1 in its control block")
    path = folder / f"{name}.sp"
    path.write_text(deck)
    log_path = folder / f"{name}.log"
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdin=subprocess.DEVNULL,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    log = done.stdout
    log_path.write_text(log)
    bad = [m.group(0) for m in _FAILED.finditer(log)]
    bad = [b for b in bad if not any(re.search(rf"\b{re.escape(n)}\b", b) for n in may_fail)]
    if done.returncode != 0 or bad:
        raise SimError(f"{name}: ngspice failed ({done.returncode}): {'; '.join(bad[:3]) or 'exit code'}; see {log_path}")
    figures = {}
    for key, value in _FIGURE.findall(log):
        figures[key.lower()] = float(value)
    return Run(folder, name, log, figures)


def read_wrdata(path):
    """Columns of an ngspice 'wrdata' file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise SimError(f"no waveform file {path}")
    lines = path.read_text().splitlines()
    if len(lines) < 3:
        raise SimError(f"{path} holds no samples")
    names = lines[0].split()
    try:
        data = np.array([[float(word) for word in line.split()] for line in lines[1:] if line.strip()])
    except ValueError as error:
        raise SimError(f"{path}: unreadable sample ({error})") from None
    if data.ndim != 2 or data.shape[1] != len(names):
        raise SimError(f"{path}: {len(names)} names but rows of another width")
    return {name.lower(): data[:, index] for index, name in enumerate(names)}


def control(*lines):
    """A control block that always runs single-threaded and writes waveforms with one time column."""
    body = ["set num_threads=1", "set wr_singlescale", "set wr_vecnames", "option numdgt=7", *lines]
    return ".control\n" + "\n".join(body) + "\n.endc\n"


def print_figures(figures, digits=4):
    for key, value in figures.items():
        print(f"{key} = {value:.{digits}g}")


def bench_main(main):
    """Run a testbench's main; a SimError becomes a message on stderr and exit code 1."""
    try:
        return main() or 0
    except SimError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
