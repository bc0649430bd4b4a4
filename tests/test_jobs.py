"""Model testbench slot tests."""
import contextlib
import threading

import pytest

from fenmix import jobs


def slots(folder, count):
    folder.mkdir()
    for index in range(count):
        (folder / f"slot_{index}").write_text("")
    return folder


def test_job_count_defaults_for_a_hand_run():
    assert jobs.job_count({}) == jobs.DEFAULT_JOBS


def test_job_count_is_read_from_the_environment():
    assert jobs.job_count({"FENMIX_MODEL_JOBS": "3"}) == 3


@pytest.mark.parametrize("text", ["0", "-2", "two", "1.5"])
def test_job_count_refuses_a_count_that_runs_nothing_or_is_garbled(text):
    with pytest.raises(jobs.JobError):
        jobs.job_count({"FENMIX_MODEL_JOBS": text})


def test_no_slot_folder_runs_unshared(tmp_path):
    assert jobs.slot_folder({}) is None
    with jobs.slot(None) as held:
        assert held is None


def test_missing_or_empty_slot_folder_fails(tmp_path):
    with pytest.raises(jobs.JobError, match="no folder"):
        jobs.slot_folder({"FENMIX_MODEL_SLOTS": str(tmp_path / "missing")})
    (tmp_path / "empty").mkdir()
    with pytest.raises(jobs.JobError, match="no slot_"):
        jobs.slot_folder({"FENMIX_MODEL_SLOTS": str(tmp_path / "empty")})


def test_each_holder_takes_its_own_slot(tmp_path):
    folder = slots(tmp_path / "slots", 2)
    with jobs.slot(folder) as first, jobs.slot(folder) as second:
        assert {first.name, second.name} == {"slot_0", "slot_1"}


def test_a_deck_waits_until_a_slot_is_free(tmp_path):
    folder = slots(tmp_path / "slots", 2)
    taken = threading.Event()

    def third():
        with jobs.slot(folder):
            taken.set()

    with contextlib.ExitStack() as held:
        held.enter_context(jobs.slot(folder))
        held.enter_context(jobs.slot(folder))
        waiting = threading.Thread(target=third)
        waiting.start()
        assert not taken.wait(0.5)
    waiting.join()
    assert taken.is_set()
