"""The one entry point for running ngspice on the kit (every block's benches go through here).

Deck and corner
---------------
A :class:`Deck` is a name plus netlist text whose body does not depend on the corner: it
refers to the supply as the parameter ``vdd`` (``v1 vdd 0 {vdd}``) and has no ``.temp`` and
no kit ``.lib`` lines.  The runner owns the corner: right after the title line it inserts the
corner's ``.lib`` lines (:meth:`Corner.lib_lines`), ``.param vdd=...`` and ``.temp ...``.
Templates therefore never see the corner, and one rendered deck can be run over a whole PVT grid.

Analyses and results
--------------------
ngspice refuses ``.meas`` in batch mode when a raw file is given with ``-r``.  So the runner
moves the deck's analysis lines (``.op .dc .ac .tran .noise .sp .tf .pz .sens``) into a
generated ``.control`` block, runs them there one by one, and writes every resulting plot
to its own binary raw file (``<deck>_<plot>.raw``, e.g. ``gmid_dc1.raw``).  ``.meas`` lines
stay in the netlist and are evaluated by ngspice after each analysis; their values are read
from the log.  A ``.control`` block of the deck itself is kept and runs *before* the
analyses (use it for ``optran``, ``set`` or ``option`` commands; do not put analyses in it).
Note: ngspice does not evaluate ``.meas op ...``; use a one-point ``.dc`` or read the op trace.

Why not spicelib's SimRunner / NGspiceSimulator.run: both always pass ``-r <raw>``, which
disables ``.meas`` in batch mode, and SimRunner adds its own netlist editing and thread
machinery we do not need.  The runner therefore starts ngspice itself through a thin
subprocess call (same command line shape: ``ngspice -b -o log deck``), with no
``-D ngbehavior=...`` compatibility switch, and keeps spicelib for what it is good at:
reading the binary raw files (:class:`spicelib.RawRead`).
"""

from __future__ import annotations

import re
import subprocess
import sys
import threading
import time
from collections.abc import Callable, Iterable, Mapping, Sequence
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from .. import pdk
from ..errors import SimulationError, ZestError
from ..paths import build_root

TEMPLATE_DIR = Path(__file__).resolve().parents[1] / "templates"

# Dot-analyses moved into the .control block, with the plot-name prefix ngspice gives them.
_ANALYSES = {".op": "op", ".dc": "dc", ".ac": "ac", ".tran": "tran", ".noise": "noise",
             ".sp": "sp", ".tf": "tf", ".pz": "pz", ".sens": "sens"}
_NAME_RE = re.compile(r"^[A-Za-z0-9_.+-]+$")
# Log lines that mean the run cannot be trusted.
_FAIL_RE = re.compile(r"^\s*(error\b|.*\bfailed!|.*simulation\(s\) aborted|.*timestep too small"
                      r"|.*no convergence|.*iteration limit reached|.*singular matrix.*abort)",
                      re.I)
_MEAS_DECL_RE = re.compile(r"^\s*\.meas(?:ure)?\s+\w+\s+(\S+)", re.I)
_MEAS_VAL_RE = re.compile(r"^\s*(\S+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)")


# --------------------------------------------------------------------------- decks

@dataclass(frozen=True)
class Deck:
    """A corner-independent netlist. `name` names the run folder and the output files."""

    name: str
    text: str

    def __post_init__(self):
        if not _NAME_RE.match(self.name):
            raise ZestError(f"deck name '{self.name}' is not a plain file name",
                            fix="use letters, digits, '_', '-', '.' only")

    @classmethod
    def from_template(cls, template: str, name: str | None = None, **context) -> "Deck":
        """Render zest_sizer/templates/<template> with jinja2 (StrictUndefined)."""
        text = render_template(template, **context)
        if name is None:
            name = template.split(".")[0]
        return cls(name, text)


def render_template(template: str, **context) -> str:
    """zest_sizer/templates/<template> rendered with jinja2 (StrictUndefined: a missing value is an error)."""
    import jinja2

    env = jinja2.Environment(loader=jinja2.FileSystemLoader(str(TEMPLATE_DIR)), undefined=jinja2.StrictUndefined,
                             keep_trailing_newline=True, trim_blocks=True, lstrip_blocks=True)
    return env.get_template(template).render(**context)


def _fmt(x: float) -> str:
    return f"{x:.6g}"


def compose(deck: Deck, corner: pdk.Corner, params: Mapping[str, float] | None = None
            ) -> tuple[str, list[str], list[str]]:
    """Build the netlist ngspice runs. Returns (text, plot names in order, declared .meas names)."""
    lines = deck.text.strip("\n").splitlines()
    if not lines:
        raise ZestError("deck is empty", where=deck.name)
    title, body = lines[0], lines[1:]
    if title.lstrip().startswith("."):
        raise ZestError("the first line of a deck is its title, not a dot command", where=deck.name,
                        fix="start the template with a '* title' line")
    kept, analyses, user_control, meas = [], [], [], []
    counts: dict[str, int] = {}
    plots: list[str] = []
    in_control = False
    for line in body:
        low = line.strip().lower()
        word = low.split()[0] if low else ""
        if in_control:
            if word == ".endc":
                in_control = False
            elif word not in ("quit", "exit"):
                user_control.append(line)
            continue
        if word == ".control":
            in_control = True
            continue
        if word == ".end":
            continue
        if word == ".temp" or (word == ".lib" and (pdk.MOS_LIB.lower() in low or pdk.RES_LIB.lower() in low)):
            raise ZestError(f"deck sets '{word}' itself; the corner is the runner's job", where=deck.name,
                            fix="remove .temp / kit corner .lib lines from the template")
        if word in _ANALYSES:
            kind = _ANALYSES[word]
            analyses.append(line.strip()[1:])
            if kind == "noise":  # one noise run makes two plots: spectra, then integrated
                n = counts.get(kind, 0)
                counts[kind] = n + 2
                analyses.append(("noise", [f"noise{n + 1}", f"noise{n + 2}"]))
                plots += [f"noise{n + 1}", f"noise{n + 2}"]
            else:
                n = counts.get(kind, 0) + 1
                counts[kind] = n
                analyses.append((kind, [f"{kind}{n}"]))
                plots.append(f"{kind}{n}")
            continue
        m = _MEAS_DECL_RE.match(line)
        if m:
            meas.append(m.group(1).lower())
        kept.append(line)
    if not plots:
        raise ZestError("deck has no analysis (.op/.dc/.ac/.tran/.noise/.sp ...)", where=deck.name)

    header = [f"* corner {corner.name} (inserted by zest_sizer.spice.runner)",
              corner.lib_lines().rstrip("\n"),
              f".param vdd={_fmt(corner.vdd)}"]
    for key, val in (params or {}).items():
        header.append(f".param {key}={_fmt(val)}")
    header.append(f".temp {_fmt(corner.temp)}")

    control = [".control", "set filetype=binary"] + user_control
    for item in analyses:
        if isinstance(item, str):
            control.append(item)
        else:
            _, names = item
            for plot in names:
                control += [f"setplot {plot}", f"write {deck.name}_{plot}.raw"]
    control += ["quit", ".endc"]
    text = "\n".join([title] + header + kept + control + [".end", ""])
    return text, plots, meas


# --------------------------------------------------------------------------- results

def norm_name(name: str) -> str:
    """One spelling for a trace: 'v(d)'->'d', 'i(vd)'->'vd#branch', 'i(@n.x[ids])'->'@n.x[ids]'."""
    n = name.strip().lower()
    m = re.fullmatch(r"([vi])\((.*)\)", n)
    if m:
        kind, inner = m.groups()
        if inner.startswith("@") or kind == "v":
            return inner
        return inner if inner.endswith("#branch") else inner + "#branch"
    return n


@dataclass
class RunResult:
    deck: str
    corner: pdk.Corner
    run_dir: Path
    netlist: Path
    log: Path
    raw_files: dict[str, Path]          # plot name ('op1', 'dc1', 'ac1', ...) -> raw file
    meas: dict[str, float]
    elapsed: float
    _cache: dict = field(default_factory=dict, repr=False, compare=False)

    @property
    def plots(self) -> list[str]:
        return list(self.raw_files)

    def _plot(self, plot: str) -> dict[str, np.ndarray]:
        if plot not in self._cache:
            from spicelib import RawRead

            # traces_to_read="*": one pass over the file (lazy per-trace reads re-read it each time)
            raw = RawRead(str(self.raw_files[plot]), traces_to_read="*", dialect="ngspice", verbose=False)
            data = {}
            for tname in raw.get_trace_names():
                wave = np.asarray(raw.get_trace(tname).get_wave(0))
                data[norm_name(tname)] = wave.real.copy() if tname.lower() == "frequency" else wave
            self._cache[plot] = data
        return self._cache[plot]

    def _resolve_plot(self, plot: str | None) -> list[str]:
        if plot is None:
            return self.plots
        if plot in self.raw_files:
            return [plot]
        hits = [p for p in self.plots if re.fullmatch(re.escape(plot) + r"\d+", p)]
        if not hits:
            raise ZestError(f"no plot '{plot}' in this run", where=f"{self.deck}/{self.corner.name}",
                            fix=f"plots are: {', '.join(self.plots)}")
        return hits[:1]

    def names(self, plot: str | None = None) -> list[str]:
        out: list[str] = []
        for p in self._resolve_plot(plot):
            out += [n for n in self._plot(p) if n not in out]
        return out

    def traces(self, plot: str | None = None) -> dict[str, np.ndarray]:
        """All vectors of one plot (default: the first) by normalised name."""
        return dict(self._plot(self._resolve_plot(plot)[0]))

    def trace(self, name: str, plot: str | None = None) -> np.ndarray:
        """A vector by name, from `plot` ('ac', 'dc2', ...) or the first plot that has it.

        Names may be given as ngspice or spicelib spell them: 'v(out)', 'out', 'i(vdd)',
        'vdd#branch', '@n.xm1.nsg13_lv_nmos[gm]', 'i(@n.xm1.nsg13_lv_nmos[ids])', 'frequency'.
        """
        key = norm_name(name)
        for p in self._resolve_plot(plot):
            data = self._plot(p)
            if key in data:
                return data[key]
        raise ZestError(f"no trace '{name}' in plot(s) {', '.join(self._resolve_plot(plot))}",
                        where=f"{self.deck}/{self.corner.name}",
                        fix="save it in the deck (.save ...); have: " + ", ".join(self.names(plot)[:20]))


# --------------------------------------------------------------------------- runner

ProgressFn = Callable[[int, int, "RunResult | None"], None]


def stderr_progress(label: str) -> ProgressFn:
    """A one-line counter on stderr ('ngspice gmid: 12/81 corners'); newline at the end."""
    tty = sys.stderr.isatty()

    def report(done: int, total: int, _res=None) -> None:
        if tty:
            end = "\n" if done == total else ""
            sys.stderr.write(f"\rngspice {label}: {done}/{total} corners{end}")
            sys.stderr.flush()
        elif done == total:
            sys.stderr.write(f"ngspice {label}: {done}/{total} corners\n")

    return report


class Runner:
    """Runs decks in per-corner folders under <build_dir>/runs/<deck>/<corner>/."""

    def __init__(self, build_dir: Path | str | None = None, timeout: float = 600.0):
        self.ngspice = pdk.require_tool("ngspice")
        self.build_dir = Path(build_dir) if build_dir is not None else build_root()
        self.timeout = timeout
        self.env = pdk.tool_env()

    def run_dir(self, deck: Deck, corner: pdk.Corner) -> Path:
        return self.build_dir / "runs" / deck.name / corner.name

    def prepare(self, deck: Deck, corner: pdk.Corner, params: Mapping[str, float] | None = None
                ) -> tuple[Path, Path, list[str], list[str]]:
        """Stage the folder and write the netlist; returns (run_dir, netlist, plots, meas)."""
        corner.validate()
        text, plots, meas = compose(deck, corner, params)
        run_dir = pdk.stage_run_dir(self.run_dir(deck, corner))
        for old in run_dir.glob(f"{deck.name}*"):  # never read a previous run's output
            if old.is_file():
                old.unlink()
        netlist = run_dir / f"{deck.name}.cir"
        netlist.write_text(text)
        return run_dir, netlist, plots, meas

    def command(self, netlist: Path) -> list[str]:
        return [self.ngspice, "-b", "-o", netlist.with_suffix(".log").name, netlist.name]

    def run(self, deck: Deck, corner: pdk.Corner = pdk.TYPICAL,
            params: Mapping[str, float] | None = None) -> RunResult:
        t0 = time.perf_counter()
        run_dir, netlist, plots, meas_names = self.prepare(deck, corner, params)
        log = netlist.with_suffix(".log")
        where = f"deck '{deck.name}', corner {corner.name}"
        try:
            proc = subprocess.run(self.command(netlist), cwd=run_dir, env=self.env, timeout=self.timeout,
                                  stdin=subprocess.DEVNULL, capture_output=True, text=True, errors="replace")
        except subprocess.TimeoutExpired:
            raise SimulationError(f"ngspice did not finish within {self.timeout:.0f} s (hanging convergence aid?)",
                                  where=where, fix=f"see {log}") from None
        log_text = log.read_text(errors="replace") if log.is_file() else ""
        out_text = (proc.stdout or "") + "\n" + (proc.stderr or "")
        problems = [ln.strip() for ln in (log_text + "\n" + out_text).splitlines()
                    if _FAIL_RE.match(ln) and "compatibility mode" not in ln]
        raws = {p: run_dir / f"{deck.name}_{p}.raw" for p in plots}
        missing = [p for p, f in raws.items() if not f.is_file()]
        meas = _parse_meas(log_text, meas_names)
        no_meas = [m for m in meas_names if m not in meas]
        if proc.returncode != 0 or problems or missing or no_meas:
            reasons = []
            if proc.returncode != 0:
                reasons.append(f"exit code {proc.returncode}")
            if missing:
                reasons.append("no result for " + ", ".join(missing))
            if no_meas:
                reasons.append(".meas without value: " + ", ".join(no_meas))
            # the error lines, plus the log's last lines (ngspice states the cause just before exiting)
            last = [ln.strip() for ln in log_text.splitlines()
                    if ln.strip() and not ln.lstrip().startswith(("Note:", "Warning:"))][-6:]
            tail = list(dict.fromkeys(problems[-6:] + (last if proc.returncode != 0 or not problems else [])))[-8:]
            raise SimulationError("ngspice failed (" + "; ".join(reasons) + "): " + " | ".join(tail),
                                  where=where, fix=f"inspect {run_dir}")
        return RunResult(deck.name, corner, run_dir, netlist, log, raws, meas, time.perf_counter() - t0)

    def run_many(self, deck: Deck, corners: Sequence[pdk.Corner], workers: int | None = None,
                 progress: ProgressFn | str | None = "auto",
                 params: Mapping[str, float] | None = None) -> list[RunResult]:
        """Run one deck over many corners in parallel; results in the order of `corners`.

        progress: a callback (done, total, result), "auto" (stderr counter when more than one
        corner) or None.  If any corner fails, all others still finish, then a
        SimulationError names how many failed and gives the first failure in full.
        """
        corners = list(corners)
        names = [c.name for c in corners]
        if len(set(names)) != len(names):
            raise ZestError("the same corner appears twice; runs would share a folder", where=deck.name)
        if progress == "auto":
            progress = stderr_progress(deck.name) if len(corners) > 1 else None
        workers = max(1, min(workers or pdk.cores(), len(corners) or 1))
        results: list[RunResult | None] = [None] * len(corners)
        errors: list[tuple[int, Exception]] = []
        lock = threading.Lock()
        done = 0

        def one(i: int) -> None:
            nonlocal done
            res = None
            try:
                res = results[i] = self.run(deck, corners[i], params)
            except ZestError as exc:
                with lock:
                    errors.append((i, exc))
            with lock:
                done += 1
                if progress:
                    progress(done, len(corners), res)

        if workers == 1:
            for i in range(len(corners)):
                one(i)
        else:
            with ThreadPoolExecutor(max_workers=workers) as pool:
                list(pool.map(one, range(len(corners))))
        if errors:
            errors.sort(key=lambda e: e[0])
            first = errors[0][1]
            if len(corners) == 1:
                raise first
            failed = ", ".join(corners[i].name for i, _ in errors[:5]) + (" ..." if len(errors) > 5 else "")
            raise SimulationError(f"{len(errors)}/{len(corners)} corners failed ({failed}); first: {first}",
                                  where=f"deck '{deck.name}'")
        return results  # type: ignore[return-value]


def _parse_meas(log_text: str, names: Iterable[str]) -> dict[str, float]:
    wanted = set(names)
    out: dict[str, float] = {}
    for line in log_text.splitlines():
        m = _MEAS_VAL_RE.match(line)
        if m and m.group(1).lower() in wanted:
            out[m.group(1).lower()] = float(m.group(2))
    return out


_default: dict[Path, Runner] = {}


def _runner(build_dir) -> Runner:
    key = Path(build_dir) if build_dir is not None else build_root()
    if key not in _default:
        _default[key] = Runner(key)
    return _default[key]


def run(deck: Deck, corner: pdk.Corner = pdk.TYPICAL, *, build_dir: Path | str | None = None,
        params: Mapping[str, float] | None = None) -> RunResult:
    """Run `deck` at `corner` (see module doc). Raises SimulationError on any ngspice failure."""
    return _runner(build_dir).run(deck, corner, params)


def run_many(deck: Deck, corners: Sequence[pdk.Corner], workers: int | None = None,
             progress: ProgressFn | str | None = "auto", *, build_dir: Path | str | None = None,
             params: Mapping[str, float] | None = None) -> list[RunResult]:
    """Run `deck` over `corners` on `workers` processes (default: every core)."""
    return _runner(build_dir).run_many(deck, corners, workers, progress, params)
