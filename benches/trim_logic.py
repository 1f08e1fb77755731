"""Trim logic bench: the search around the model, a hit line stuck at 85 C, and the reset test"""

import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.stats import binom

from model import pixel

ROOT = Path(__file__).resolve().parents[1]
PARAMETERS = ROOT / "model" / "parameters"
LOGIC_BENCH = ROOT / "build" / "trim_logic_tb.vvp"
RESET_BENCH = ROOT / "build" / "trim_reset_tb.vvp"

CORNERS = ("typical", "slow_cold", "slow_hot", "fast_cold", "fast_hot")
HOT_CORNERS = ("slow_hot", "fast_hot")
PIXELS = 20
POPULATION_SEED = 3
NOISE_SEED = 4
INJECTIONS = 128
FEW_INJECTIONS = (1, 2, 3, 4)
FEW_PIXELS = 2
MOST_STEPS = 6
EDGE_SIGMAS = 6.0
PARTS = 2

# A code one away from the half code is accepted when the step that decided between the two went
# the less likely way with a chance of at least 1e-4 for the injections of a step. With 128
# injections a correct search then misses the rule on this bench's pixels with a chance below 1e-3,
# which the bench prints, and lands two codes away far more rarely still.
AMBIGUOUS = 1e-4

# The drift limit of the specification (100 e in 10 us) as a rate, over the longest hold
DRIFT_E_PER_NS = 100.0 / 10e3
LONGEST_HOLD = 65535
CYCLE_NS = 10.0
FORCE_NS = 3000.0
SLACK_NS = 50.0

RESET_SAMPLES_LEAST = 30000


class BenchError(RuntimeError):
    pass


@dataclass
class Pixel:
    corner: str
    charge: float
    width: float
    injections: int
    thresholds: np.ndarray
    noise: np.ndarray


@dataclass
class Stuck:
    corner: str
    code: int
    rate: float
    hold: int
    thresholds: np.ndarray


@dataclass
class Result:
    code: int
    low: bool
    high: bool
    shots: int


# Pixels from the model

def edge_pixels(source, width):
    """Two copies of a pixel moved past the ends of the trim range: one that every code fires, and
    one that no code fires."""
    charge, thresholds = source.charge, source.thresholds
    low = thresholds - (thresholds[0] - (charge - EDGE_SIGMAS * width))
    high = thresholds + (charge + EDGE_SIGMAS * width - thresholds[-1])
    return [Pixel(source.corner, charge, width, INJECTIONS, low, None),
            Pixel(source.corner, charge, width, INJECTIONS, high, None)]


def draw(parameters):
    """The pixels of the search, each with its noise samples in electrons for the longest search.
    PIXELS pixels of each corner's population and the two edge pixels are searched with INJECTIONS a
    step and judged by the half code. FEW_PIXELS more of each corner's population are searched with
    each of FEW_INJECTIONS, where the majority rule is often decided by one hit, and judged by the
    replay alone."""
    pixels, few = [], []
    for index, corner in enumerate(CORNERS):
        p = parameters[corner]
        population = pixel.population(p, PIXELS + FEW_PIXELS * len(FEW_INJECTIONS), POPULATION_SEED + index)
        counts = [INJECTIONS] * PIXELS + [count for count in FEW_INJECTIONS for _ in range(FEW_PIXELS)]
        for number, count in enumerate(counts):
            item = Pixel(corner, float(population.injection[number]), p.noise.value, count,
                         population.thresholds[number].astype(float), None)
            (pixels if count == INJECTIONS else few).append(item)
    pixels += edge_pixels(pixels[0], pixels[0].width) + few
    rng = np.random.default_rng(NOISE_SEED)
    for item in pixels:
        item.noise = rng.standard_normal(MOST_STEPS * item.injections) * item.width
    return pixels


def stuck_cases(pixels):
    """At each hot corner, the pixels with the highest and the lowest threshold at their half code,
    held live through the longest hold while the threshold drifts down at the drift limit."""
    cases = []
    for corner in HOT_CORNERS:
        members = [item for item in pixels[:len(CORNERS) * PIXELS] if item.corner == corner]
        if len(members) != PIXELS:
            raise BenchError(f"{corner}: {len(members)} pixels for the stuck cases, not {PIXELS}")
        trimmed = []
        for item in members:
            code = int(pixel.half_code(item.thresholds, item.charge)[0])
            trimmed.append((item.thresholds[code], code, item))
        trimmed.sort(key=lambda entry: entry[0])
        for threshold, code, item in (trimmed[-1], trimmed[0]):
            if not 0 < threshold / DRIFT_E_PER_NS < LONGEST_HOLD * CYCLE_NS:
                raise BenchError(f"{corner}: a trimmed threshold of {threshold:.0f} e does not drift past "
                                 "zero within the longest hold")
            cases.append(Stuck(corner, code, DRIFT_E_PER_NS, LONGEST_HOLD, item.thresholds))
    return cases


# Table for the Icarus bench

class TableError(ValueError):
    pass


def _numbers(values, per_line=8):
    values = np.asarray(values, float)
    if not np.all(np.isfinite(values)):
        raise TableError("the table can hold finite numbers only")
    text = [repr(float(value)) for value in values]
    return [" ".join(text[start:start + per_line]) for start in range(0, len(text), per_line)]


def write_table(path, pixels, cases):
    """Write the pixels and stuck cases in the plain token format that the Icarus bench reads. Numbers
    are written with every digit, so both sides read the same binary values."""
    lines = ["trim_logic_table", f"pixels {len(pixels)}", f"stuck {len(cases)}"]
    for index, item in enumerate(pixels):
        if not 1 <= item.injections <= 255:
            raise TableError(f"pixel {index}: {item.injections} injections a step do not fit the logic's count")
        if len(item.thresholds) != pixel.CODES:
            raise TableError(f"pixel {index} has {len(item.thresholds)} thresholds")
        lines.append(f"pixel {index} {item.corner} {float(item.charge)!r} {item.injections} {len(item.noise)}")
        lines += _numbers(item.thresholds) + _numbers(item.noise)
    for index, case in enumerate(cases):
        if len(case.thresholds) != pixel.CODES:
            raise TableError(f"stuck case {index} has {len(case.thresholds)} thresholds")
        lines.append(f"stuck {index} {case.corner} {case.code} {float(case.rate)!r} {case.hold}")
        lines += _numbers(case.thresholds)
    lines.append("end")
    Path(path).write_text("\n".join(lines) + "\n")


def read_table(path, widths):
    """Read a table back, given the noise width of each corner. Returns the pixels and the stuck cases."""
    path = Path(path)
    if not path.is_file():
        raise TableError(f"{path} is missing")
    tokens = iter(path.read_text().split())

    def word():
        try:
            return next(tokens)
        except StopIteration:
            raise TableError(f"{path} ends early") from None

    def expect(wanted):
        if (found := word()) != wanted:
            raise TableError(f"{path}: '{found}' where '{wanted}' was expected")

    def integer():
        text = word()
        if not re.fullmatch(r"-?\d+", text):
            raise TableError(f"{path}: '{text}' is not an integer")
        return int(text)

    def number():
        text = word()
        try:
            value = float(text)
        except ValueError:
            raise TableError(f"{path}: '{text}' is not a number") from None
        if not math.isfinite(value):
            raise TableError(f"{path}: '{text}' is not a finite number")
        return value

    def corner():
        name = word()
        if name not in widths:
            raise TableError(f"{path}: no noise width for corner '{name}'")
        return name

    expect("trim_logic_table")
    expect("pixels")
    pixel_count = integer()
    expect("stuck")
    case_count = integer()
    pixels, cases = [], []
    while (entry := word()) != "end":
        if entry == "pixel":
            if integer() != len(pixels):
                raise TableError(f"{path}: pixels out of order")
            name, charge, injections, shots = corner(), number(), integer(), integer()
            thresholds = np.array([number() for _ in range(pixel.CODES)])
            noise = np.array([number() for _ in range(shots)])
            pixels.append(Pixel(name, charge, widths[name], injections, thresholds, noise))
        elif entry == "stuck":
            if integer() != len(cases):
                raise TableError(f"{path}: stuck cases out of order")
            name, code, rate, hold = corner(), integer(), number(), integer()
            cases.append(Stuck(name, code, rate, hold, np.array([number() for _ in range(pixel.CODES)])))
        else:
            raise TableError(f"{path}: unknown entry '{entry}'")
    if next(tokens, None) is not None:
        raise TableError(f"{path} goes on after its end")
    if len(pixels) != pixel_count or len(cases) != case_count:
        raise TableError(f"{path} holds {len(pixels)} pixels and {len(cases)} stuck cases, not "
                         f"{pixel_count} and {case_count}")
    return pixels, cases


# Icarus output

class LogError(ValueError):
    pass


def read_search_log(text, pixel_count, case_count):
    """The codes found, the stuck cases' times and the sequence errors from the search bench's output.
    A pixel that timed out or left an unknown output gets None."""
    results, cases, errors, ended = {}, {}, None, False
    for line in text.splitlines():
        fields = line.split()
        if not fields:
            continue
        if fields[0] == "result":
            if len(fields) == 3 and fields[1].isdigit() and fields[2] in ("timeout", "unknown"):
                value = None
            elif len(fields) == 6 and all(re.fullmatch(r"\d+", field) for field in fields[1:]) \
                    and fields[3] in ("0", "1") and fields[4] in ("0", "1"):
                value = Result(int(fields[2]), fields[3] == "1", fields[4] == "1", int(fields[5]))
            else:
                raise LogError(f"garbled result line: {line}")
            index = int(fields[1])
            if index in results:
                raise LogError(f"pixel {index} has two results")
            results[index] = value
        elif fields[0] == "stuck":
            if len(fields) == 3 and fields[1].isdigit() and fields[2] == "timeout":
                value = None
            elif len(fields) == 8 and fields[1].isdigit() and fields[7].isdigit():
                try:
                    value = [float(field) for field in fields[2:7]] + [int(fields[7])]
                except ValueError:
                    raise LogError(f"garbled stuck line: {line}") from None
                if not all(math.isfinite(time) for time in value[:5]):
                    raise LogError(f"garbled stuck line: {line}")
            else:
                raise LogError(f"garbled stuck line: {line}")
            index = int(fields[1])
            if index in cases:
                raise LogError(f"stuck case {index} has two results")
            cases[index] = value
        elif fields[0] == "sequence_errors":
            if not re.fullmatch(r"sequence_errors = \d+", line.strip()) or errors is not None:
                raise LogError(f"garbled or repeated line: {line}")
            errors = int(fields[2])
        elif line.strip() == "end":
            ended = True
    if not ended or errors is None:
        raise LogError("the search bench's output ends early")
    if sorted(results) != list(range(pixel_count)):
        raise LogError(f"results for {len(results)} pixels, not {pixel_count}")
    if sorted(cases) != list(range(case_count)):
        raise LogError(f"results for {len(cases)} stuck cases, not {case_count}")
    return results, cases, errors


def read_reset_log(text):
    """The unknown outputs and the number of samples that the reset test printed."""
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"\s*(unknown_outputs|reset_samples)\s*=\s*(\S+)\s*", line)
        if match:
            if match[1] in found or not match[2].isdigit():
                raise LogError(f"garbled or repeated line: {line}")
            found[match[1]] = int(match[2])
    if set(found) != {"unknown_outputs", "reset_samples"}:
        raise LogError("the reset test's output lacks its counts")
    if found["reset_samples"] < RESET_SAMPLES_LEAST:
        raise LogError(f"the reset test took {found['reset_samples']} samples, fewer than {RESET_SAMPLES_LEAST}")
    return found["unknown_outputs"], found["reset_samples"]


# Judging the search

def step_fire_chances(thresholds, charge, width, injections):
    """The chance that a step at each code fires: at least half of its injections hit."""
    probability = pixel.fire_probability(charge, np.asarray(thresholds, float), width)
    return binom.sf(math.ceil(injections / 2) - 1, injections, probability)


def judge_code(found, half, chances):
    """'exact' for the half code, 'ambiguous' for a code one away whose deciding step had a chance of
    at least AMBIGUOUS, None otherwise. The code below the half code is found when that code's step
    fires, and the code above when the half code's step does not."""
    if found == half:
        return "exact"
    if found == half - 1 and chances[found] >= AMBIGUOUS:
        return "ambiguous"
    if found == half + 1 and 1.0 - chances[half] >= AMBIGUOUS:
        return "ambiguous"
    return None


def outcome_chances(chances):
    """The chance of every code that the search can end on, given each code's chance to fire."""
    outcome = np.zeros(pixel.CODES)

    def walk(lower, upper, weight):
        middle = (lower + upper) // 2
        fires = chances[middle]
        if fires > 0:
            if lower == middle:
                outcome[middle] += weight * fires
            else:
                walk(lower, middle, weight * fires)
        if fires < 1:
            if middle + 1 == upper:
                outcome[min(upper, pixel.CODES - 1)] += weight * (1 - fires)
            else:
                walk(middle + 1, upper, weight * (1 - fires))

    walk(0, pixel.CODES, 1.0)
    return outcome


def rule_miss_chance(half, chances):
    """The chance that a correct search ends on a code that judge_code refuses."""
    outcome = outcome_chances(chances)
    return sum(chance for code, chance in enumerate(outcome) if judge_code(code, half, chances) is None)


def search_steps(code, high):
    """The steps that the search takes to end on a code."""
    lower, upper, steps = 0, pixel.CODES, 0
    while True:
        middle = (lower + upper) // 2
        steps += 1
        if not high and middle >= code:
            upper = middle
            if lower == middle:
                return steps
        else:
            lower = middle + 1
            if middle + 1 == upper:
                return steps


class Replay:
    """Stands in for pixel.search's random generator and draws nothing: a step's hits are the noise
    samples of that step that fire at the code tried. pixel.search passes only each pixel's fire
    probability, so the code is the one whose probability is exactly that value."""

    def __init__(self, pixels):
        self.charge = np.array([item.charge for item in pixels])
        self.thresholds = np.stack([item.thresholds for item in pixels])
        kinds = {(item.width, item.injections) for item in pixels}
        if len(kinds) != 1:
            raise BenchError("a replay needs pixels of one noise width and one count of injections")
        self.width, self.injections = kinds.pop()
        self.noise = np.stack([item.noise for item in pixels])
        self.step = 0

    def binomial(self, count, probability):
        if count != self.injections:
            raise BenchError(f"the search drew {count} injections a step, not {self.injections}")
        shots = self.noise[:, self.step * count:(self.step + 1) * count]
        if shots.shape[1] != count:
            raise BenchError(f"step {self.step + 1} has no noise samples left")
        every = pixel.fire_probability(self.charge[:, None], self.thresholds, self.width)
        hits = (self.charge[:, None, None] + shots[:, None, :] > self.thresholds[:, :, None]).sum(axis=2)
        counts = np.empty(len(probability), int)
        for index, wanted in enumerate(np.asarray(probability)):
            matching = np.flatnonzero(every[index] == wanted)
            if matching.size == 0 or np.unique(hits[index, matching]).size != 1:
                raise BenchError(f"the replay cannot tell the code of pixel {index} at step {self.step + 1}")
            counts[index] = hits[index, matching[0]]
        self.step += 1
        return counts


def replay(pixels):
    """pixel.search on the same noise samples, for each corner and count of injections. Returns codes,
    low and high flags."""
    codes = np.empty(len(pixels), int)
    low = np.empty(len(pixels), bool)
    high = np.empty(len(pixels), bool)
    for width, injections in sorted({(item.width, item.injections) for item in pixels}):
        members = [index for index, item in enumerate(pixels) if (item.width, item.injections) == (width, injections)]
        group = [pixels[index] for index in members]
        found = pixel.search(np.stack([item.thresholds for item in group]), np.array([item.charge for item in group]),
                             width, injections, Replay(group))
        codes[members], low[members], high[members] = found
    return codes, low, high


def judge_pixels(pixels, results, ruled):
    """Each pixel's verdict against the replay, and against the half-code rule where its count of
    injections is ruled: a list of (verdict, reason), where the verdict is 'exact', 'ambiguous',
    'replayed' for a pixel held to the replay alone, or None for a failure."""
    codes, low, high = replay(pixels)
    verdicts = []
    for index, item in enumerate(pixels):
        result = results[index]
        injections = item.injections
        half = int(pixel.half_code(item.thresholds, item.charge)[0])
        chances = step_fire_chances(item.thresholds, item.charge, item.width, injections)
        if result is None:
            verdicts.append((None, "the search did not finish with known outputs"))
            continue
        if (result.code, result.low, result.high) != (codes[index], low[index], high[index]):
            verdicts.append((None, f"code {result.code} low {result.low:d} high {result.high:d}, the model's search "
                                   f"on the same noise {codes[index]} low {low[index]:d} high {high[index]:d}"))
            continue
        if result.shots != injections * search_steps(result.code, result.high):
            verdicts.append((None, f"{result.shots} injections, not {injections} in each of "
                                   f"{search_steps(result.code, result.high)} steps"))
            continue
        reason = f"code {result.code}, half code {half}"
        if injections != ruled:
            verdicts.append(("replayed", reason))
            continue
        verdict = judge_code(result.code, half, chances)
        verdicts.append((verdict, reason if verdict else reason + ", not ambiguous"))
    return verdicts


# Judging the stuck hit line

def judge_stuck(times, hold):
    """Problems of one stuck case, from the times (ns) at which arm rose, the hit line stuck, arm fell,
    az rose and arm rose again, and the samples of a high hit line after that."""
    if times is None:
        return ["no forced auto-zero within three holds"]
    armed, stuck_at, arm_fell, az_rose, rearmed, high_samples = times
    hold_ns = hold * CYCLE_NS
    problems = []
    if not armed < stuck_at < armed + hold_ns:
        problems.append(f"the hit line stuck {stuck_at - armed:.0f} ns after arm rose, outside the hold")
    if abs(arm_fell - armed - 2 * hold_ns) > SLACK_NS:
        problems.append(f"arm fell {arm_fell - armed:.0f} ns after it rose, not after the hold and one "
                        f"deferral time-out ({2 * hold_ns:.0f} ns)")
    if not FORCE_NS <= az_rose - arm_fell <= FORCE_NS + SLACK_NS:
        problems.append(f"az rose {az_rose - arm_fell:.0f} ns after arm fell, not {FORCE_NS:.0f} ns")
    if az_rose - armed > 2 * hold_ns + FORCE_NS + SLACK_NS:
        problems.append(f"the auto-zero came {az_rose - armed:.0f} ns after arm rose, past the time-out")
    if not az_rose < rearmed:
        problems.append("arm did not rise after the auto-zero")
    if high_samples:
        problems.append(f"the hit line was high in {high_samples} samples after the auto-zero")
    return problems


# Runs

def run(jobs):
    """Run Icarus benches side by side, each a (bench, arguments, log), keep their output and return it."""
    for bench, _, _ in jobs:
        if not Path(bench).is_file():
            raise BenchError(f"{bench} is missing (make logic builds it)")
    started = []
    for bench, arguments, log in jobs:
        with open(log, "w") as output:
            started.append(subprocess.Popen(["vvp", "-n", str(bench), *arguments], stdout=output,
                                            stderr=subprocess.STDOUT, text=True))
    statuses = [process.wait() for process in started]
    texts = []
    for status, (bench, _, log) in zip(statuses, jobs):
        text = Path(log).read_text()
        if status != 0:
            last = " ".join(text.strip().splitlines()[-1:])
            raise BenchError(f"{Path(bench).name} stopped with status {status}: {last}")
        texts.append(text)
    return texts


def load_parameters():
    parameters = {}
    for corner in CORNERS:
        path = PARAMETERS / f"{corner}.json"
        if not path.is_file():
            raise BenchError(f"{path.relative_to(ROOT)} is missing")
        parameters[corner] = pixel.Parameters.load(path)
    return parameters


def progress(text):
    print(f"trim_logic: {text}", file=sys.stderr, flush=True)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "trim_logic"))
    folder.mkdir(parents=True, exist_ok=True)

    # Draw the pixels and write one table for each Icarus run
    parameters = load_parameters()
    widths = {corner: parameters[corner].noise.value for corner in CORNERS}
    drawn = draw(parameters)
    drawn_cases = stuck_cases(drawn)
    shares = [list(range(part, len(drawn), PARTS)) for part in range(PARTS)]
    tables = [folder / f"trim_logic_table{part}.txt" for part in range(PARTS)]
    for part, (share, table) in enumerate(zip(shares, tables)):
        write_table(table, [drawn[index] for index in share], drawn_cases if part == PARTS - 1 else [])
    pixels, cases = [None] * len(drawn), []
    for share, table in zip(shares, tables):
        read, read_cases = read_table(table, widths)
        for index, item in zip(share, read):
            pixels[index] = item
        cases += read_cases
    for item, read in zip(drawn, pixels):
        if not (np.array_equal(item.thresholds, read.thresholds) and np.array_equal(item.noise, read.noise)
                and (item.charge, item.injections) == (read.charge, read.injections)):
            raise BenchError("the tables do not read back to the pixels drawn")
    ruled = [item for item in pixels if item.injections == INJECTIONS]
    progress(f"{len(ruled)} pixels with {INJECTIONS} injections a step, {len(pixels) - len(ruled)} with "
             f"{', '.join(map(str, FEW_INJECTIONS))}, at {len(CORNERS)} corners, and {len(cases)} stuck cases "
             f"in {folder}")

    # Search and stuck cases in Icarus
    progress(f"searching, {PARTS} runs at once")
    texts = run([(LOGIC_BENCH, [f"+table={table}"], folder / f"trim_logic_tb{part}.log")
                 for part, table in enumerate(tables)])
    results, stuck_times, sequence_errors = {}, {}, 0
    for part, (share, text) in enumerate(zip(shares, texts)):
        found, times, errors = read_search_log(text, len(share), len(cases) if part == PARTS - 1 else 0)
        results.update({share[index]: result for index, result in found.items()})
        stuck_times.update(times)
        sequence_errors += errors

    # Judge the codes found
    verdicts = judge_pixels(pixels, results, INJECTIONS)
    for index, (verdict, reason) in enumerate(verdicts):
        if verdict is None:
            progress(f"FAIL pixel {index} ({pixels[index].corner}, {pixels[index].injections} injections): {reason}")
    for corner in CORNERS:
        members = [verdict for item, (verdict, _) in zip(pixels, verdicts) if item.corner == corner]
        progress(f"{corner}: {members.count('exact')} exact, {members.count('ambiguous')} ambiguous, "
                 f"{members.count('replayed')} equal to the replay alone, {members.count(None)} failed "
                 f"of {len(members)}")
    exact = sum(verdict == "exact" for verdict, _ in verdicts)
    ambiguous = sum(verdict == "ambiguous" for verdict, _ in verdicts)
    replayed = sum(verdict == "replayed" for verdict, _ in verdicts)
    failed_pixels = sum(verdict is None for verdict, _ in verdicts)
    chance = 1 - np.prod([1 - rule_miss_chance(int(pixel.half_code(item.thresholds, item.charge)[0]),
                                               step_fire_chances(item.thresholds, item.charge, item.width,
                                                                 INJECTIONS))
                          for item in ruled])
    progress(f"a correct search misses the half-code rule on these pixels with a chance of {chance:.1e}")

    # Judge the stuck cases
    failed_cases = 0
    for index, case in enumerate(cases):
        problems = judge_stuck(stuck_times[index], case.hold)
        failed_cases += bool(problems)
        times = stuck_times[index]
        summary = (f"stuck {index} ({case.corner}, code {case.code}, {case.thresholds[case.code]:.0f} e): "
                   + ("; ".join(problems) if problems else
                      f"stuck {(times[1] - times[0]) / 1e3:.1f} us after arm rose, auto-zero after "
                      f"{(times[3] - times[0]) / 1e3:.1f} us, hit line low after it"))
        progress(("FAIL " if problems else "") + summary)
    if sequence_errors:
        progress(f"FAIL {sequence_errors} sequence errors (see the trim_logic_tb logs in {folder})")

    # Reset test
    progress("reset test")
    unknown, samples = read_reset_log(run([(RESET_BENCH, [], folder / "trim_reset_tb.log")])[0])

    print(f"pixels = {len(ruled)}")
    print(f"few_injection_pixels = {len(pixels) - len(ruled)}")
    print(f"corners = {len(CORNERS)}")
    print(f"injections = {INJECTIONS}")
    print(f"exact_codes = {exact}")
    print(f"ambiguous_codes = {ambiguous}")
    print(f"replayed_codes = {replayed}")
    print(f"failed_pixels = {failed_pixels}")
    print(f"stuck_cases = {len(cases)}")
    print(f"stuck_failures = {failed_cases}")
    print(f"sequence_errors = {sequence_errors}")
    print(f"reset_samples = {samples}")
    print(f"failures = {failed_pixels + failed_cases + sequence_errors}")
    print(f"unknown_outputs = {unknown}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, TableError, LogError, ValueError, OSError) as error:
        sys.exit(f"trim_logic: {error}")
