# ============================================================================
# test_bisection.py : round-based bisection on a stand-in decider
# ============================================================================
import pytest

from jiatap.sim import SimError
from jiatap.tdc.bisection import bisect, rounds_needed


class FakeJob:
    def __init__(self, folder, seconds=1.5):
        self.folder = folder
        self.seconds = None
        self.cost = seconds


def runner(log=None):
    def run(jobs, workers):
        assert workers == 3
        if log is not None:
            log.append([job.folder for job in jobs])
        for job in jobs:
            job.seconds = job.cost
        return jobs
    return run


def threshold(value):
    """True below the threshold, as a capture of early data."""
    return lambda job: job.bisection_value < value


def run_bisect(tmp_path, decide, low=0.0, high=10.0, resolution=0.5, cases=("a",), log=None, **options):
    return bisect(cases, lambda case, value, folder: FakeJob(folder), decide, low, high, resolution,
                  workers=3, folder=tmp_path, runner=runner(log), **options)


# ---------------------------------------------------------------- brackets

def test_threshold_just_inside_the_bracket_is_found(tmp_path):
    bracket = run_bisect(tmp_path, threshold(9.99))["a"]
    assert bracket.low < 9.99 <= bracket.high
    assert bracket.high - bracket.low <= 0.5
    assert bracket.decision is True
    assert bracket.low_job.bisection_value == bracket.low
    assert bracket.high_job.bisection_value == bracket.high


def test_threshold_just_inside_the_low_end_is_found(tmp_path):
    bracket = run_bisect(tmp_path, threshold(0.01))["a"]
    assert bracket.low < 0.01 <= bracket.high <= 0.5


def test_threshold_just_outside_the_bracket_fails_naming_the_case(tmp_path):
    with pytest.raises(SimError, match="case late decides True at both ends"):
        run_bisect(tmp_path, threshold(10.01), cases=("late",))


def test_threshold_below_the_bracket_fails(tmp_path):
    with pytest.raises(SimError, match="case early decides False at both ends"):
        run_bisect(tmp_path, threshold(-0.01), cases=("early",))


def test_reversed_bracket_is_narrowed_the_same_way(tmp_path):
    bracket = run_bisect(tmp_path, threshold(3.3), low=10.0, high=0.0)["a"]
    assert bracket.decision is False
    assert bracket.high < 3.3 <= bracket.low
    assert bracket.low - bracket.high <= 0.5


def test_brackets_by_case_in_either_order(tmp_path):
    brackets = run_bisect(tmp_path, threshold(4.2), low={"up": 0.0, "down": 8.0}, high={"up": 8.0, "down": 0.0},
                          cases=("up", "down"))
    assert brackets["up"].low < 4.2 <= brackets["up"].high
    assert brackets["down"].high < 4.2 <= brackets["down"].low


def test_missing_bracket_of_a_case_fails(tmp_path):
    with pytest.raises(SimError, match="no low end given for case down"):
        run_bisect(tmp_path, threshold(4.2), low={"up": 0.0}, high=8.0, cases=("up", "down"))


def test_empty_bracket_fails(tmp_path):
    with pytest.raises(SimError, match="empty"):
        run_bisect(tmp_path, threshold(4.2), low=2.0, high=2.0)


@pytest.mark.parametrize("resolution", [0.0, -0.5, float("nan"), True])
def test_resolution_must_be_a_positive_number(tmp_path, resolution):
    with pytest.raises(SimError, match="resolution"):
        run_bisect(tmp_path, threshold(4.2), resolution=resolution)


# ---------------------------------------------------------------- rounds and folders

def test_rounds_follow_from_the_resolution(tmp_path):
    log = []
    bracket = run_bisect(tmp_path, threshold(6.1), log=log)["a"]
    assert rounds_needed(0.0, 10.0, 0.5) == 5
    assert len(log) == 1 + 5
    assert len(bracket.jobs) == 2 + 5
    assert bracket.seconds == pytest.approx(1.5 * 7)


def test_round_limit_just_below_the_count_fails(tmp_path):
    with pytest.raises(SimError, match="needs 5 rounds.*limit of 4"):
        run_bisect(tmp_path, threshold(6.1), rounds=4)


def test_round_limit_at_the_count_passes(tmp_path):
    assert run_bisect(tmp_path, threshold(6.1), rounds=5)["a"].width <= 0.5


def test_every_job_has_its_own_folder(tmp_path):
    log = []
    run_bisect(tmp_path, threshold(6.1), cases=("a", "b"), log=log)
    folders = [folder for batch in log for folder in batch]
    assert len(set(folders)) == len(folders)
    assert log[0] == [tmp_path / "a" / "step_00", tmp_path / "a" / "step_01",
                      tmp_path / "b" / "step_00", tmp_path / "b" / "step_01"]
    assert log[1] == [tmp_path / "a" / "step_02", tmp_path / "b" / "step_02"]


def test_finished_cases_are_not_run_again(tmp_path):
    log = []
    run_bisect(tmp_path, threshold(6.1), low={"wide": 0.0, "narrow": 6.0}, high={"wide": 10.0, "narrow": 6.4},
               cases=("wide", "narrow"), log=log)
    assert all(folder.parent.name == "wide" for batch in log[1:] for folder in batch)


@pytest.mark.parametrize("case", ["a/b", "", "../up", 7])
def test_case_that_cannot_name_a_folder_fails(tmp_path, case):
    with pytest.raises(SimError, match="cannot name a folder"):
        run_bisect(tmp_path, threshold(6.1), cases=(case,))


def test_case_given_twice_fails(tmp_path):
    with pytest.raises(SimError, match="twice"):
        run_bisect(tmp_path, threshold(6.1), cases=("a", "a"))


# ---------------------------------------------------------------- decisions

def test_decide_that_raises_propagates(tmp_path):
    class Broken(Exception):
        pass

    def decide(job):
        raise Broken("no figure")

    with pytest.raises(Broken):
        run_bisect(tmp_path, decide)


def test_decide_that_raises_in_a_later_round_propagates(tmp_path):
    def decide(job):
        if job.folder.name == "step_03":
            raise SimError("q_end is neither high nor low")
        return job.bisection_value < 6.1

    with pytest.raises(SimError, match="neither high nor low"):
        run_bisect(tmp_path, decide)


@pytest.mark.parametrize("answer", [None, 1, "yes"])
def test_decide_must_answer_true_or_false(tmp_path, answer):
    with pytest.raises(SimError, match="not True or False"):
        run_bisect(tmp_path, lambda job: answer)


def test_job_without_run_time_fails(tmp_path):
    def lazy(jobs, workers):
        return jobs

    with pytest.raises(SimError, match="no run time"):
        bisect(["a"], lambda case, value, folder: FakeJob(folder), threshold(6.1), 0.0, 10.0, 0.5,
               workers=3, folder=tmp_path, runner=lazy)
