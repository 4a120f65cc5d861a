# ============================================================================
# bisection.py : round-based bisection of many cases over ngspice jobs
# ============================================================================
import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from jiatap import sim

ROUNDS = 40
CASE = re.compile(r"[A-Za-z0-9][\w.+-]*")


@dataclass
class Bracket:
    """Final bracket of one case: low still decides like the low end, high like the high end."""
    low: float
    high: float
    low_job: object
    high_job: object
    decision: bool                    # decision of the low end
    seconds: float = 0.0
    jobs: list = field(default_factory=list)

    @property
    def width(self):
        return abs(self.high - self.low)


def per_case(value, case, name):
    if isinstance(value, dict):
        if case not in value:
            raise sim.SimError(f"no {name} end given for case {case}")
        value = value[case]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise sim.SimError(f"{name} of case {case} is {value!r}, not a finite number")
    return float(value)


def rounds_needed(low, high, resolution):
    width = abs(high - low)
    return max(0, math.ceil(math.log2(width / resolution) - 1e-9)) if width > resolution else 0


def decision_of(decide, job, case):
    decision = decide(job)
    if type(decision) is not bool:
        raise sim.SimError(f"the decision on {job.folder} of case {case} is {decision!r}, not True or False")
    return decision


def bisect(cases, make_job, decide, low, high, resolution, workers=sim.WORKERS, folder="build/bisection",
           rounds=ROUNDS, runner=sim.run):
    """Bracket every case to within resolution, one job per unfinished case a round.

    make_job(case, value, folder) returns a sim.Job; decide(job) returns True
    or False. low and high are numbers or dicts by case, in either order.
    """
    cases = list(cases)
    if len(set(cases)) != len(cases):
        raise sim.SimError("a case is given twice")
    for case in cases:
        if not isinstance(case, str) or not CASE.fullmatch(case):
            raise sim.SimError(f"case {case!r} cannot name a folder")
    if isinstance(resolution, bool) or not isinstance(resolution, (int, float)) \
            or not math.isfinite(resolution) or resolution <= 0:
        raise sim.SimError(f"resolution {resolution!r} is not a positive number")
    if isinstance(rounds, bool) or not isinstance(rounds, int) or rounds < 0:
        raise sim.SimError(f"{rounds!r} is not a round limit")
    base = Path(folder)

    # brackets
    ends = {}
    for case in cases:
        start, end = per_case(low, case, "low"), per_case(high, case, "high")
        if start == end:
            raise sim.SimError(f"the bracket of case {case} is empty ({start:g} to {end:g})")
        needed = rounds_needed(start, end, resolution)
        if needed > rounds:
            raise sim.SimError(f"case {case} needs {needed} rounds from {start:g} to {end:g} at {resolution:g}, "
                               f"more than the limit of {rounds}")
        ends[case] = (start, end)

    def job(case, value, step):
        made = make_job(case, value, base / case / f"step_{step:02d}")
        made.bisection_value = value
        return made

    # both ends first, which must decide differently
    first = {case: (job(case, start, 0), job(case, end, 1)) for case, (start, end) in ends.items()}
    runner([made for pair in first.values() for made in pair], workers=workers)
    brackets = {}
    for case, (start_job, end_job) in first.items():
        start, end = ends[case]
        decision = decision_of(decide, start_job, case)
        if decision_of(decide, end_job, case) == decision:
            raise sim.SimError(f"case {case} decides {decision} at both ends of its bracket, {start:g} and {end:g}")
        brackets[case] = Bracket(start, end, start_job, end_job, decision, jobs=[start_job, end_job])

    # one midpoint a round for every unfinished case
    for number in range(rounds + 1):
        open_cases = [case for case, bracket in brackets.items() if bracket.width > resolution]
        if not open_cases:
            break
        if number == rounds:
            raise sim.SimError(f"{len(open_cases)} cases, {open_cases[0]} first, still open after {rounds} rounds")
        made = {}
        for case in open_cases:
            bracket = brackets[case]
            made[case] = job(case, (bracket.low + bracket.high) / 2, len(bracket.jobs))
        runner(list(made.values()), workers=workers)
        for case, middle in made.items():
            bracket = brackets[case]
            bracket.jobs.append(middle)
            if decision_of(decide, middle, case) == bracket.decision:
                bracket.low, bracket.low_job = middle.bisection_value, middle
            else:
                bracket.high, bracket.high_job = middle.bisection_value, middle

    for case, bracket in brackets.items():
        unrun = [made.folder for made in bracket.jobs if made.seconds is None]
        if unrun:
            raise sim.SimError(f"case {case}: {unrun[0]} reports no run time")
        bracket.seconds = sum(made.seconds for made in bracket.jobs)
    return brackets
