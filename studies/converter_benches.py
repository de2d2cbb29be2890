"""Benches of the converter studies (studies/cclc/fastedge.py, studies/mscc/fastedge.py), on a schematic file.

- `Device`, `subckt`: a candidate's schematic from its device list, one card a device, fingers from the
  template's band widths (docs/template.md: nMOS 1.18, VDDL pMOS 1.12, VDDH pMOS 1.17 um).
- `comb_row`, `flop_row`: the characteriser's own table rows (anysupply.combinational, anysupply.flipflop)
  at a corner, with the loads given: delays of both output edges, and each input's charge over its swing, the
  greatest of its edges (`comb_figures`, `flop_figures`: one reading for a row run alone and for its plan).
- `flop_constraints`: the characteriser's setup and hold searches (anysupply.flipflop.Runner) at tt.
- `convert`, `static`, `cin_d`: signoff's benches run on the schematic as their tests run them
  (tests/benchtools.py): the command bench with SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST set; a deck
  bench with a header in the form signoff writes (models, temperature, vdd and vddl, the netlist) and its
  post script's report on the log.
- `comb_row_plan`, `flop_row_plan`, `convert_plan`, `point_plan`, `run_plans`: the same rows and the
  cross-corner bench's own decks (written by its functions) as jobs with their readers, so that a search runs
  many candidates' jobs in one pool of a fixed size; a candidate whose run fails is a miss of the search, not
  a stop.
- `figures`, `cross_verdict`: a bench's printed figures and the cross-corner verdict, read strictly: a line
  that is no figure, a value that is not finite, a verdict other than 0 or 1, or a worst delay where the
  verdict does not call for one fails.

Every run goes through the project's runner (anysupply.spice): one ngspice thread a run, one folder a run,
under build/studies/fastedge.
"""
from __future__ import annotations

import dataclasses
import importlib.util
import math
import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from anysupply import celldesc, cellnetlist, chardeck, combinational, deckheader, flipflop, spice, template  # noqa: E402

RUNS = ROOT / "build" / "studies" / "fastedge"
BENCHES = ROOT / "benches"
BAND = {"n": 1.18, "pl": 1.12, "ph": 1.17}  # the template's finger widths, um
MODEL = {"n": "sg13_lv_nmos", "pl": "sg13_lv_pmos", "ph": "sg13_lv_pmos"}
BODY = {"n": "VSS", "pl": "VDDL", "ph": "VDDH"}
WORKERS = 2  # tasks side by side: each convert run starts four ngspice runs of its own, on 8 shared cores


@dataclass(frozen=True)
class Device:
    """One transistor: band n (nMOS), pl (VDDL pMOS) or ph (VDDH pMOS); w is the total width in um."""

    name: str
    band: str
    d: str
    g: str
    s: str
    w: float
    l: float = 0.13

    @property
    def fingers(self) -> int:
        return max(1, math.ceil(self.w / BAND[self.band] - 1e-9))

    def _replace_s(self, source: str) -> "Device":
        """The same device with its source on another net."""
        return Device(self.name, self.band, self.d, self.g, source, self.w, self.l)

    def card(self) -> str:
        return (f"{self.name} {self.d} {self.g} {self.s} {BODY[self.band]} {MODEL[self.band]} "
                f"w={self.w:.2f}u l={self.l:.2f}u ng={self.fingers}")


def subckt(cell: str, ports: str, devices: list[Device], notes: list[str]) -> str:
    """A schematic: its notes as comment lines (the first says what it is), then the .subckt."""
    names = [d.name for d in devices]
    if len(set(names)) != len(names):
        raise ValueError(f"{cell}: two devices share a name")
    lines = [f"* {n}" if n else "*" for n in notes]
    lines += [f".subckt {cell} {ports}", *[d.card() for d in devices], f".ends {cell}"]
    return "\n".join(lines) + "\n"


def write(path: Path, text: str) -> Path:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def describe(cell: str):
    return celldesc.describe(cell)


def tt() -> template.Corner:
    return template.corners()["tt"]


# ---------------------------------------------------------------- the characteriser's rows
def comb_figures(found: dict, loads: tuple[float, ...]) -> dict:
    """combinational.read_row's figures as the study's: per load, the output's rise and fall delays in ps, its
    rise and fall transitions in ps (20% to 80% of its swing, the characteriser's), and the input's charge over
    its swing in fF, the greater of its two edges."""
    return {load: {"rise_ps": found["delay"]["rise", j] * 1e12, "fall_ps": found["delay"]["fall", j] * 1e12,
                   "rise_slew_ps": found["slew"]["rise", j] * 1e12, "fall_slew_ps": found["slew"]["fall", j] * 1e12,
                   "cin_ff": max(abs(found["charge"][e, j]) for e in ("rise", "fall")) * 1e15}
            for j, load in enumerate(loads)}


def greatest_pin_charge(found: dict, pin: str, j: int) -> float:
    """flipflop.read_table_row's greatest charge over swing of `pin` at load j, over its edges, in C/V; a pin
    with no edge at that load fails."""
    values = [abs(v) for (p, _, k), v in found["pin_charge"].items() if p == pin and k == j]
    if not values:
        raise spice.SpiceError(f"no charge of {pin} at load {j} was read")
    return max(values)


def flop_figures(found: dict, loads: tuple[float, ...], clock: str, data: str) -> dict:
    """flipflop.read_table_row's figures as the study's: per load, clock-to-output for the output rising and
    falling in ps, and CLK's and D's greatest charge over swing of their edges in fF."""
    out = {}
    for j, load in enumerate(loads):
        out[load] = {"rise_ps": found["delay"]["rise", j] * 1e12, "fall_ps": found["delay"]["fall", j] * 1e12,
                     "clk_ff": greatest_pin_charge(found, clock, j) * 1e15,
                     "d_ff": greatest_pin_charge(found, data, j) * 1e15}
    return out


def _comb_row_job(netlist: Path, cell_name: str, loads: tuple[float, ...], name: str, slew_index: int, corner: str,
                  settle_per_farad: float | None = None):
    """One combinational row as one job, and the function that reads its result (comb_figures). settle_per_farad:
    the settle window's growth with load, s/F, in place of the description's."""
    cell = describe(cell_name)
    if settle_per_farad is not None:
        cell = dataclasses.replace(cell, settle_per_farad=settle_per_farad)
    net = cellnetlist.read_netlist(netlist, cell)
    (arc,) = combinational.arcs_of(cell)
    row = combinational.Row(cell, template.corners()[corner], arc, arc.sides[0], slew_index, loads=loads, name=name)
    deck, row.times = combinational.row_deck(row, net)
    volts = combinational.volts_of(row.corner, cell)
    return (spice.Job(row.name, deck, transients=len(loads)),
            lambda result: comb_figures(combinational.read_row(row, result, volts), loads))


def _flop_row_job(netlist: Path, cell_name: str, loads: tuple[float, ...], name: str, slew_index: int, corner: str):
    """One flip-flop table row as one job, and the function that reads its result (flop_figures)."""
    cell = describe(cell_name)
    net = cellnetlist.read_netlist(netlist, cell)
    row = flipflop.TableRow(cell, template.corners()[corner], slew_index, loads, name=name)
    job = spice.Job(row.name, flipflop.table_deck(row, net), transients=len(loads))
    return job, lambda result: flop_figures(flipflop.read_table_row(row, result), loads, cell.flop.clock, cell.flop.data)


def comb_row(netlist: Path, cell_name: str, loads: tuple[float, ...], tag: str, slew_index: int = 1,
             corner: str = "tt", settle_per_farad: float | None = None) -> dict:
    """One combinational row at a corner (input slew SLEWS[slew_index]): per load, the output's rise and fall
    delays and transitions in ps and the input's charge over its swing in fF (comb_figures). settle_per_farad:
    as _comb_row_job's."""
    job, read = _comb_row_job(netlist, cell_name, loads, f"{tag}.row.{corner}", slew_index, corner, settle_per_farad)
    return read(spice.run(job, RUNS / cell_name / job.name))


def comb_row_plan(netlist: Path, cell_name: str, loads: tuple[float, ...], tag: str, slew_index: int = 1):
    """comb_row at tt as one job and the function that reads its result."""
    job, read = _comb_row_job(netlist, cell_name, loads, f"{tag}.row", slew_index, "tt")
    return [job], lambda results: read(results[0])


# ---------------------------------------------------------------- the output's whole swing at a heavy load
REACH_SHARES = (0.9, 0.98)  # the shares of the output's swing whose times `reach` gives


def reach_job(netlist: Path, cell_name: str, load: float, window: float, tag: str, corner: str = "tt",
              slew_index: int = 1):
    """A combinational cell's one arc (positive unate, one input) on the characteriser's deck head, the input a
    straight ramp of the characteriser's slew SLEWS[slew_index], up and `window` s later down, `load` F on the
    output: the time from the input's 50% to the output's reaching each share of REACH_SHARES of its swing
    (rising) and of its fall (falling), as one job and the function that reads its result. A share that the
    output does not reach in its window fails the run."""
    cell = describe(cell_name)
    net = cellnetlist.read_netlist(netlist, cell)
    (arc,) = combinational.arcs_of(cell)
    if arc.sense != "positive_unate" or arc.sides != ((),):
        raise ValueError(f"{cell_name}: reach_job measures a one-input positive-unate cell, not {arc.sense}")
    k = template.corners()[corner]
    volts = combinational.volts_of(k, cell)
    swing_in, swing_out = volts[cell.pin(arc.related).power], volts[cell.pin(arc.output).power]
    ramp = combinational.slews_of(cell)[slew_index] * combinational.RAMP_PER_SLEW
    t0 = combinational.LEAD
    t1 = t0 + ramp + window
    end = t1 + ramp + window
    a, x = chardeck.node(arc.related), chardeck.node(arc.output)
    lines = chardeck.header(cell, k, net, f"{cell_name} {corner} reach at {load * 1e15:g} fF")
    lines.append(f"{chardeck.source(arc.related)} {a} 0 pwl(0 0 {t0:.12g} 0 {t0 + ramp:.12g} {swing_in:.6g} "
                 f"{t1:.12g} {swing_in:.6g} {t1 + ramp:.12g} 0)")
    lines.append(f"c{x} {x} 0 {load:.6g}")
    body = [f"tran {ramp / 20:.4g} {end + combinational.TAIL:.12g} 0 {max(window / 2000, 1e-12):.4g}"]
    for share in REACH_SHARES:
        pc = round(share * 100)
        body.append(f"meas tran rise{pc} trig at={t0 + ramp / 2:.9g} targ v({x}) val={share * swing_out:.6g} rise=1 td={t0:.9g}")
        body.append(f"meas tran fall{pc} trig at={t1 + ramp / 2:.9g} targ v({x}) val={(1 - share) * swing_out:.6g} fall=1 td={t1:.9g}")
    deck = "\n".join(lines) + "\n" + spice.control_block("\n".join(body)) + ".end\n"
    return spice.Job(f"{tag}.reach.{corner}", deck), lambda result: reach_figures(result, window)


def reach_figures(result, window: float) -> dict[str, float]:
    """reach_job's figures in ps: rise_<pc>_ps and fall_<pc>_ps for each share of REACH_SHARES. A functional
    miss, a figure missing, not finite, negative, past the window, or a greater share reached before a lesser,
    fails."""
    if not isinstance(result, spice.Values):
        raise spice.SpiceError(f"reach: {result}")
    out = {}
    for edge in ("rise", "fall"):
        last = 0.0
        for share in REACH_SHARES:
            pc = round(share * 100)
            value = result[f"{edge}{pc}"]
            if not math.isfinite(value) or not 0.0 < value <= window:
                raise spice.SpiceError(f"{result.log}: {edge}{pc} = {value:g} s, not within the window of {window:g} s")
            if value < last:
                raise spice.SpiceError(f"{result.log}: {edge}{pc} = {value:g} s comes before a lesser share's {last:g} s")
            last = value
            out[f"{edge}_{pc}_ps"] = value * 1e12
    return out


def reach(netlist: Path, cell_name: str, load: float, window: float, tag: str, corner: str = "tt",
          slew_index: int = 1) -> dict[str, float]:
    """reach_job run alone: the times of the output's whole swing in ps."""
    job, read = reach_job(netlist, cell_name, load, window, tag, corner, slew_index)
    return read(spice.run(job, RUNS / cell_name / job.name))


def flop_row_plan(netlist: Path, cell_name: str, loads: tuple[float, ...], tag: str, slew_index: int = 1):
    """flop_row at tt as one job and the function that reads its result."""
    job, read = _flop_row_job(netlist, cell_name, loads, f"{tag}.row", slew_index, "tt")
    return [job], lambda results: read(results[0])


def convert_plan(cell_name: str, netlist: Path, tag: str, cold_fast_only: bool = False):
    """The cross-corner bench's transients, the decks its script writes (its own functions), as jobs, and
    the function that gives its printed figures: for a search, whose jobs share one pool. The table runs the
    script itself (`convert`). cold_fast_only: the -40 C run alone (and, for a flip-flop, its fast CLK),
    the one that decides capture in every run made so far; the table runs all of them."""
    bench = _post("convert_cclc_1" if cell_name == "cclc_1" else "convert_lcff")
    cross = template.corners()["cross"]
    header = bench.cross_header(header_text(tt(), netlist), cross.process)
    ports = bench.subckt_ports(netlist.read_text(), cell_name)
    path = str(netlist.resolve())
    if cell_name == "cclc_1":
        plan = [t for t in cross.temps if t < 0 or not cold_fast_only]
        jobs = [spice.Job(f"{tag}.convert_{bench.temp_tag(t)}", bench.deck(header, path, ports, t, cross.vddh, cross.vddl),
                          may_fail=("tplh", "tphl")) for t in plan]
    else:
        lcff = bench.lcff(cell_name)
        plan = [(t, s) for t in cross.temps for s in bench.CLK_SLEWS_PS
                if not cold_fast_only or (t < 0 and s == min(bench.CLK_SLEWS_PS))]
        jobs = [spice.Job(f"{tag}.convert_{bench.run_tag(t, s)}",
                          bench.deck(lcff, header, path, ports, t, s, cross.vddh, cross.vddl), may_fail=bench.MAY_FAIL)
                for t, s in plan]

    def read(results) -> dict[str, float]:
        per = {}
        for key, result in zip(plan, results):
            if not isinstance(result, spice.Values):
                raise spice.SpiceError(f"convert {tag} {key}: {result}")
            per[key] = result.values
        lines = bench.figures(per, cross.vddh) if cell_name == "cclc_1" else bench.figures(lcff, per, cross.vddh)
        return dict(lines)
    return jobs, read


def run_plans(plans: list, folder: Path, workers: int = 4) -> list:
    """Run every plan's jobs in one pool of `workers` ngspice runs; each plan's reader on its own results.
    A plan whose reader raises a SpiceError gives that error in its place."""
    jobs = [j for p in plans for j in p[0]]
    if len({j.name for j in jobs}) != len(jobs):
        raise spice.SpiceError("two jobs share a run folder name")

    def one(job):
        try:
            return spice.run(job, Path(folder) / job.name)
        except spice.SpiceError as error:
            return error

    with ThreadPoolExecutor(max_workers=workers) as pool:
        results = list(pool.map(one, jobs))
    out, k = [], 0
    for plan_jobs, read in plans:
        mine = results[k:k + len(plan_jobs)]
        k += len(plan_jobs)
        failed = [r for r in mine if isinstance(r, spice.SpiceError)]
        try:
            if failed:
                raise failed[0]
            out.append(read(mine))
        except spice.SpiceError as error:
            out.append(error)
    return out


def flop_row(netlist: Path, cell_name: str, loads: tuple[float, ...], tag: str, slew_index: int = 1,
             corner: str = "tt") -> dict:
    """One flip-flop table row at a corner (CLK slew SLEWS[slew_index], D slew 50 ps): per load, clock-to-output
    for the output rising and falling in ps, and CLK's and D's greatest charge over swing of their edges
    (with the output steady) in fF."""
    job, read = _flop_row_job(netlist, cell_name, loads, f"{tag}.row.{corner}", slew_index, corner)
    return read(spice.run(job, RUNS / cell_name / job.name))


def flop_constraints(netlist: Path, cell_name: str, tag: str, point: tuple[int, int] = (0, 0)) -> dict:
    """Setup and hold in ps at tt, for a rising and a falling D, at one (D slew, CLK slew) point of the
    characteriser's constraint grid (default: 10 ps, 10 ps), by its own bisection (at most 8 steps each)."""
    cell = describe(cell_name)
    net = cellnetlist.read_netlist(netlist, cell)
    plan = flipflop.FlopPlan(cell, tt(), [], ())
    runner = flipflop.Runner(plan, net, RUNS / cell_name / tag, None)
    d_slew, clk_slew = flipflop.point_slews(point)
    clk_index = flipflop.CONSTRAINT_SLEW_INDEX[point[1]]
    runner.references[clk_index] = runner.reference(clk_index)
    ref = runner.references[clk_index]
    out = {"reference_ps": {o: {v: ref[o][v] * 1e12 for v in ref[o]} for o in ref}}  # output -> captured value -> ps
    for kind in ("setup", "hold"):
        for edge in ("rise", "fall"):
            tight, loose, tol = flipflop.bracket_of(point, None, None, flipflop.slowest_reference(ref), kind)
            value, _ = runner.search(f"{kind}_{edge}", kind, flipflop.captured_value(kind, edge), tight, loose, tol,
                                     d_slew, clk_slew, ref)
            out[f"{kind}_{edge}_ps"] = value * 1e12
    return out


# ---------------------------------------------------------------- signoff's benches on a schematic
def header_text(corner: template.Corner, netlist: Path) -> str:
    """The header in the form signoff writes before a deck: models, temperature, vdd and vddl, the cell."""
    lines = deckheader.header(corner.process, corner.temp, params={"vdd": corner.vddh, "vddl": corner.vddl},
                              includes=[netlist.resolve()])
    return "\n".join(lines) + "\n"


def figures(text: str, source: str) -> dict[str, float]:
    """The `name = value` lines of a bench's output (`source` names it in errors); blank lines and `*` comment
    lines are passed over. Any other line, a value that is not a finite number, a name printed twice, or no
    figure at all fails."""
    out = {}
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.startswith("*"):
            continue
        parts = line.split(" = ")
        value = None
        if len(parts) == 2 and parts[0].strip() and " " not in parts[0].strip():
            try:
                value = float(parts[1])
            except ValueError:
                pass
        if value is None or not math.isfinite(value):
            raise spice.SpiceError(f"{source}: line {number} is not a figure: {line.strip()}")
        name = parts[0].strip()
        if name in out:
            raise spice.SpiceError(f"{source}: line {number}: {name} printed twice")
        out[name] = value
    if not out:
        raise spice.SpiceError(f"{source}: no figure was printed")
    return out


# The cross-corner bench's verdict and its worst delay, by cell: convert_cclc_1 prints converts and tpd_max_ps,
# convert_lcff captures and tcq_max_ps (the worst delay only where the verdict is 1).
CROSS = {"cclc_1": ("converts", "tpd_max_ps")}
CROSS_LCFF = ("captures", "tcq_max_ps")


def cross_names(cell_name: str) -> tuple[str, str]:
    return CROSS.get(cell_name, CROSS_LCFF)


def cross_verdict(cell_name: str, conv: dict[str, float], source: str) -> tuple[int, float | None]:
    """The cross-corner verdict (1: every edge converted or every capture held, 0: not) and the worst delay in
    ps, None where the verdict is 0. A verdict other than 0 or 1, a 1 without its worst delay, or a 0 with one,
    fails."""
    verdict, worst = cross_names(cell_name)
    if verdict not in conv:
        raise spice.SpiceError(f"{source}: no figure {verdict}")
    if conv[verdict] not in (0, 1):
        raise spice.SpiceError(f"{source}: {verdict} = {conv[verdict]:g}, not 0 or 1")
    if conv[verdict] == 1 and worst not in conv:
        raise spice.SpiceError(f"{source}: {verdict} = 1 but no {worst}")
    if conv[verdict] == 0 and worst in conv:
        raise spice.SpiceError(f"{source}: {verdict} = 0 but {worst} printed")
    return int(conv[verdict]), conv.get(worst)


def point_plan(cell_name: str, row_plan, load: float, name: str, path: Path, conv_path: Path | None = None):
    """What a search reads of one point, as jobs for one pool: the tt row at `load` (row_plan: comb_row_plan or
    flop_row_plan) on `path`, and the cross corner's -40 C run (fast CLK) on conv_path (default: path). Its
    figures: the row's, the verdict (converts or captures) and cross_<worst delay> (inf where it misses)."""
    row_jobs, read_row = row_plan(path, cell_name, (load,), name)
    conv_jobs, read_conv = convert_plan(cell_name, conv_path or path, name, cold_fast_only=True)
    verdict, worst = cross_names(cell_name)

    def read(results) -> dict:
        row = read_row(results[:len(row_jobs)])[load]
        ok, worst_ps = cross_verdict(cell_name, read_conv(results[len(row_jobs):]), f"convert {name}")
        return dict(row, **{verdict: ok, f"cross_{worst}": float("inf") if worst_ps is None else worst_ps})
    return row_jobs + conv_jobs, read


def convert(cell_name: str, netlist: Path, tag: str) -> dict[str, float]:
    """benches/convert_cclc_1.py or benches/convert_lcff.py on the schematic, at the cross corner."""
    folder = RUNS / cell_name / f"{tag}.convert"
    folder.mkdir(parents=True, exist_ok=True)
    header = write(folder / "header.spice", header_text(tt(), netlist))
    script = BENCHES / ("convert_cclc_1.py" if cell_name == "cclc_1" else "convert_lcff.py")
    argv = [sys.executable, str(script)] + ([] if cell_name == "cclc_1" else [cell_name])
    env = dict(os.environ, SIGNOFF_DIR=str(folder), SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist.resolve()))
    proc = subprocess.run(argv, capture_output=True, text=True, cwd=ROOT, env=env)
    if proc.returncode != 0:
        raise spice.SpiceError(f"{script.name} on {netlist}: exit {proc.returncode}: {proc.stderr.strip()}")
    return figures(proc.stdout, f"{script.name} on {netlist}")


def _post(name: str):
    """A script of benches/ as a module (static_ratio, cin_charge, convert_lcff, ...), loaded once."""
    if name not in sys.modules:
        spec = importlib.util.spec_from_file_location(name, BENCHES / f"{name}.py")
        module = importlib.util.module_from_spec(spec)
        sys.modules[name] = module  # dataclasses in the script look their module up here
        spec.loader.exec_module(module)
    return sys.modules[name]


def deck_bench(bench: str, netlist: Path, corner: template.Corner, tag: str, post: str,
               post_args: tuple = ()) -> dict[str, float]:
    """A deck bench of benches/ (static_<cell>.sp, cin_<cell>.sp) on the schematic at a corner, and its
    post script's figures (its report on the log, with post_args as signoff's post line gives them). The
    runner needs its finish mark: it is echoed before the deck's .endc."""
    title, body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)
    if body.count(".endc") != 1:
        raise spice.SpiceError(f"benches/{bench}.sp: one .endc expected")
    body = body.replace(".endc", f"echo {spice.DONE_MARK}\n.endc")
    deck = f"{title}\n{header_text(corner, netlist)}{body}"
    cell_name = bench.split("_", 1)[1]
    job = spice.Job(f"{tag}.{bench}.{corner.name}", deck)
    result = spice.run(job, RUNS / cell_name / job.name)
    return figures(_post(post).report(result.log.read_text(), *post_args), f"benches/{post}.py on {result.log}")


def static(cell_name: str, netlist: Path, corner_name: str, tag: str) -> dict[str, float]:
    """static_<cell> and benches/static_ratio.py: ivddh_ratio (worst state) and ivddh_max_na."""
    return deck_bench(f"static_{cell_name}", netlist, template.corners()[corner_name], tag, "static_ratio")


def cin_d(cell_name: str, netlist: Path, tag: str) -> float:
    """cin_<cell> and benches/cin_charge.py --pins d,clk (signoff's post line) at tt: D's greatest charge
    over swing, fF."""
    return deck_bench(f"cin_{cell_name}", netlist, tt(), tag, "cin_charge", (("d", "clk"),))["d_ff"]


def run_parallel(tasks: list, workers: int = WORKERS) -> list:
    """Call each task (a function of no argument) in a pool, each one ngspice run at a time; results in order."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        return [f.result() for f in [pool.submit(t) for t in tasks]]
