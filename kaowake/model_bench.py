"""The model bench: block runs at one corner, then the link model (python3 -m kaowake.model_bench)."""

import dataclasses
import json
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from kaowake import measure, model, offset

ROOT = Path(__file__).resolve().parents[1]

# Fixed seeds 1 to OFFSET_SAMPLES draw the chain offset's mismatch samples.
OFFSET_SAMPLES = 8
WORKERS = 4

WEAK_LEVELS_DBM = (-64, -61, -58)
CHECK_LEVEL_DBM = -50
CLOCK_PHASES = tuple(index * model.CLOCK_SECONDS / 4 for index in range(4))
NOISE_BUDGET = 40e-6
STEP_AT = 1e-6
STEP_VOLTS = 1e-3

FIGURE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
NOISE_SHARE = re.compile(r"^onoise_total_n\.(\S.*?)\s*=\s*(\S+)\s*$")


class RunError(RuntimeError):
    """A block run failed, or printed no figure where one was expected."""


def printed_figures(text):
    """Every 'name = number' line of an ngspice log, the last of each name."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1).lower()] = float(match.group(2))
    return figures


def mismatch_header(text, seed):
    """The corner's header with the kit's mismatch sections and one seed."""
    sections = re.compile(r"^(\.lib\s+\S+\s+)((?:mos|res|cap|hbt)_\w+?)\s*$", re.M)
    changed, count = sections.subn(lambda match: f"{match.group(1)}{match.group(2)}_mismatch", text)
    seeded, seeds = re.subn(r"(?m)^(\.option\s+.*?)seed=\d+", rf"\g<1>seed={seed}", changed)
    if count < 4 or seeds != 1:
        raise RunError("the corner's header has not the model sections and seed that a mismatch sample needs")
    return seeded


def flat_paths(deck, netlist):
    """The deck with its paths into a flat (extracted) cell renamed as signoff renames them.

    The schematic's node xcore.xdet.da is xcore.xdet_da once kw_core is extracted, so one
    deck serves both. A path is renamed only where the cell has no instance of that name,
    and the flat net must exist in the cell.
    """
    bodies = {match[1].lower(): match[0] for match in re.finditer(r"(?ims)^\.subckt\s+(\S+).*?^\.ends\b", netlist)}
    for instance, cell in re.findall(r"(?im)^(x\S*)[ \t].*[ \t](\S+)[ \t]*$", deck):
        body = bodies.get(cell.lower())
        if body is None:
            continue

        def rename(match, body=body, cell=cell):
            if re.search(rf"(?im)^{re.escape(match[2].split('.')[0])}\s", body):
                return match[0]
            net = match[2].replace(".", "_") + match[3]
            if not re.search(rf"(?i)(?<![\w.]){re.escape(net)}(?![\w.])", body):
                raise RunError(f"{match[0]} names no net of the flat {cell}")
            return match[1] + net

        deck = re.sub(rf"(?i)(?<![\w.])({re.escape(instance)}\.)((?:x[\w\[\]]*\.)+)(\w+)", rename, deck)
    return deck


class Runner:
    def __init__(self, folder, header, netlist):
        self.folder = Path(folder).resolve()
        self.header = Path(header).resolve()
        self.netlist = Path(netlist).resolve()
        for path in (self.header, self.netlist):
            if not path.is_file():
                raise RunError(f"{path} does not exist")
        self.cells = self.netlist.read_text()

    def run(self, name, deck, expected, header=None, params=None):
        """Run one deck with the corner's header, cells and parameters, and return its printed figures."""
        folder = self.folder / name
        folder.mkdir(parents=True, exist_ok=True)
        header_path = self.header
        if header is not None:
            header_path = folder / "header.spice"
            header_path.write_text(header)

        lines = flat_paths((ROOT / deck).read_text().replace("$ROOT", str(ROOT)), self.cells).splitlines()
        settings = [f".param {key}={value}" for key, value in (params or {}).items()]
        text = [lines[0], f".include {header_path}", f".include {self.netlist}", *settings, *lines[1:]]
        (folder / "deck.sp").write_text("\n".join(text) + "\n")

        done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
        log = done.stdout + done.stderr
        (folder / "deck.log").write_text(log)
        if done.returncode != 0:
            raise RunError(f"{name}: ngspice exited with {done.returncode} ({folder / 'deck.log'})")
        errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
        if errors:
            raise RunError(f"{name}: {errors[0].strip()}")

        figures = printed_figures(log)
        missing = [figure for figure in expected if figure not in figures]
        if missing:
            raise RunError(f"{name}: no figure {', '.join(missing)} in {folder / 'deck.log'}")
        return folder, figures, log


def comparator_noise(log, preamp_gain):
    """The comparator's own noise at its inputs: its devices' shares at the preamp output.

    An estimate from .noise with the latch in reset: the latch's own noise, which the
    preamp's gain divides, is left out.
    """
    shares = {}
    for line in log.splitlines():
        match = NOISE_SHARE.match(line.strip())
        if not match:
            continue
        name = match.group(1)
        device = name.rsplit(".", 1)[0]
        if device not in shares or len(name) < len(shares[device][0]):
            shares[device] = (name, float(match.group(2)))
    own = [value for device, (_, value) in shares.items() if device.startswith("xcmp.")]
    if not own:
        raise RunError("the noise summary holds no share of the comparator's devices")
    return math.sqrt(sum(value**2 for value in own)) / preamp_gain


def step_response(folder):
    """The comparator-input difference after the step, per volt of A - B's settled step.

    The step is a current between the detector's drains, so A - B reaches it through the
    detector's own pole, and its height is read at the end of the record.
    """
    columns = measure.read_columns(folder / "step.dat", ("time", "ab", "cmp", "zero"))
    time = columns["time"]
    if time[-1] < STEP_AT + (model.WORD_BITS + 2) * model.BIT_SECONDS:
        raise RunError("the step run ends before the pulse response is complete")
    before = measure.sample(time, columns["cmp"], np.array([STEP_AT - 10e-9]))[0]
    ab_before, ab_after = measure.sample(time, columns["ab"], np.array([STEP_AT - 10e-9, time[-1]]))
    height = ab_after - ab_before
    if not 0.5 * STEP_VOLTS < height < 2 * STEP_VOLTS:
        raise RunError(f"A - B stepped by {1e3 * height:.3g} mV, not about {1e3 * STEP_VOLTS:g} mV")
    after = time >= STEP_AT
    return time[after] - STEP_AT, (columns["cmp"][after] - before) / height


def block_runs(runner):
    # the longest runs first
    jobs = {}
    for level in (*WEAK_LEVELS_DBM, CHECK_LEVEL_DBM):
        jobs[f"level{-level}"] = ("benches/model/level.sp", ["det_mv", "rf_mv"], None, {"pdbm": level})
    header = runner.header.read_text()
    for seed in range(1, OFFSET_SAMPLES + 1):
        jobs[f"offset_{seed}"] = ("benches/offset.sp", [], mismatch_header(header, seed), None)
    jobs.update({
        "nf": ("benches/nf.sp", ["nf_db", "ant_rf_db"], None, None),
        "bbtrip": ("benches/bbtrip.sp", ["trip_mv", "gain", "pole_mhz"], None, None),
        "cmpnoise": ("benches/cmpnoise.sp", ["noise_uv", "frozen_uv"], None, None),
        "step": ("benches/model/step.sp", [], None, None),
        "cmpown": ("benches/model/cmpown.sp", ["preamp_gain"], None, None),
    })

    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        futures = {name: pool.submit(runner.run, name, deck, expected, sample, params)
                   for name, (deck, expected, sample, params) in jobs.items()}
        return {name: future.result() for name, future in futures.items()}


def detector_levels(runs):
    """det<N>_mv and rf<N>_mv of each level run, N the level in -dBm."""
    levels = {}
    for level in (*WEAK_LEVELS_DBM, CHECK_LEVEL_DBM):
        _, figures, _ = runs[f"level{-level}"]
        levels[f"det{-level}_mv"] = figures["det_mv"]
        levels[f"rf{-level}_mv"] = figures["rf_mv"]
    return levels


def blocks_from_runs(runs):
    levels = detector_levels(runs)
    _, nf, _ = runs["nf"]
    _, bbtrip, _ = runs["bbtrip"]
    _, noise, _ = runs["cmpnoise"]
    _, own, own_log = runs["cmpown"]
    step_folder, _, _ = runs["step"]

    weak_rf = [1e-3 * levels[f"rf{-level}_mv"] for level in WEAK_LEVELS_DBM]
    weak_out = [1e-3 * levels[f"det{-level}_mv"] for level in WEAK_LEVELS_DBM]

    offsets = []
    for name, (folder, _, _) in runs.items():
        if name.startswith("offset_"):
            columns = measure.read_columns(folder / "offset.dat", ("time", "ab", "cmp", "zero", "dout", "refs"))
            offsets.append(1e-3 * offset.figures(columns)["offset_mv"])
    if len(offsets) != OFFSET_SAMPLES:
        raise RunError("a chain offset sample is missing")

    time, step = step_response(step_folder)
    gain = bbtrip["gain"]
    conversion, expansion = model.fit_conversion(weak_rf, weak_out)
    blocks = model.Blocks(
        rf_gain=10 ** (nf["ant_rf_db"] / 20),
        nf_db=nf["nf_db"],
        conversion=conversion,
        expansion=expansion,
        trip=1e-3 * bbtrip["trip_mv"],
        noise=1e-6 * noise["noise_uv"],
        frozen=1e-6 * noise["frozen_uv"],
        comparator_noise=comparator_noise(own_log, own["preamp_gain"]) / gain,
        offset_mean=float(np.mean(offsets)),
        offset_sigma=float(np.std(offsets, ddof=1)),
        noise_bandwidth_hz=math.pi / 2 * 1e6 * bbtrip["pole_mhz"],
        pulse=model.pulse_response(time, step, gain, CLOCK_PHASES),
    )
    return blocks, 1e-3 * levels["det50_mv"], 1e-3 * levels["det58_mv"]


def figures(blocks, transistors_50dbm, transistors_58dbm):
    results = {
        "miss_rate": model.miss_rate(blocks, -58),
        "false_wake": model.false_wake(blocks),
        "false_wake_log10": model.false_wake_log10(blocks),
        "agreement_db": model.agreement_db(blocks, CHECK_LEVEL_DBM, transistors_50dbm),
        "miss_rate_64dbm": model.miss_rate(blocks, -64),
        "det58_mv": 1e3 * model.detector_output(blocks, -58),
        "det58_transistors_mv": 1e3 * transistors_58dbm,
        "det50_mv": 1e3 * model.detector_output(blocks, CHECK_LEVEL_DBM),
        "det50_transistors_mv": 1e3 * transistors_50dbm,
        "trip_mv": 1e3 * blocks.trip,
        "offset_mean_mv": 1e3 * blocks.offset_mean,
        "offset_3sigma_mv": 3e3 * math.hypot(blocks.offset_sigma, blocks.frozen),
        "noise_uv": 1e6 * blocks.noise,
        "comparator_noise_uv": 1e6 * blocks.comparator_noise,
        "mixed_noise_uv": 1e6 * model.mixed_noise(blocks, -58),
        "isi_pct": 100 * model.interference(blocks),
    }

    # the same chain with the noise and the frozen noise at their 40 uV budgets, which
    # tells whether the noise is what a miss is owed to
    budget = dataclasses.replace(blocks, noise=NOISE_BUDGET, frozen=NOISE_BUDGET)
    results["miss_rate_noise_budget"] = model.miss_rate(budget, -58)
    results["false_wake_noise_budget"] = model.false_wake(budget)
    results["noise_for_target_uv"] = 1e6 * model.noise_for_miss_rate(blocks, -58)

    # the threshold is the host's (ITH): the best that any trip point could do
    trip, rate = model.best_trip(blocks, -58)
    results["best_trip_mv"] = 1e3 * trip
    results["miss_rate_best_trip"] = rate

    # no level up to -20 dBm reaches the target when the offset alone sinks a bit
    sensitivity = model.sensitivity_dbm(blocks)
    if math.isfinite(sensitivity):
        results["sensitivity_dbm"] = sensitivity
    return results


def write_record(path, blocks, levels, results):
    """The block figures, the detector levels and the results, for the datasheet's plots."""
    record = {"blocks": dataclasses.asdict(blocks), "levels": levels, "results": results}
    path.write_text(json.dumps(record, indent=1) + "\n")


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        runner = Runner(folder, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
        runs = block_runs(runner)
        blocks, at_50, at_58 = blocks_from_runs(runs)
        results = figures(blocks, at_50, at_58)
        levels = detector_levels(runs)

        # the rows det_out and det_rf read the -58 dBm run on the transistors
        results["rf58_mv"] = levels["rf58_mv"]
        write_record(Path(folder) / "model.json", blocks, levels, results)
    except KeyError as error:
        print(f"model: {error} is not set", file=sys.stderr)
        return 2
    except (RunError, measure.MeasureError, ValueError) as error:
        print(f"model: {error}", file=sys.stderr)
        return 2
    measure.print_figures(results)
    return 0


if __name__ == "__main__":
    sys.exit(main())
