import pytest

from benches.logic import CantRun, listed_misses, tally


def rec(name, *oks):
    return dict(case=name, checks=[dict(check=f"c{i}", ok=ok, detail="") for i, ok in enumerate(oks)])


def test_failed_checks_of_unlisted_cases_count_each():
    f, n, misses, fails = tally([rec("a", True, False, False), rec("b", True)], ["a", "b"], {})
    assert (f, n, len(misses)) == (2, 4, 0)
    assert [x[0] for x in fails] == ["a"]


def test_listed_case_that_fails_is_a_miss_not_a_failure():
    f, n, misses, fails = tally([rec("a", False), rec("b", True)], ["a", "b"], {"a": "why"})
    assert (f, len(misses), fails) == (0, 1, [])


def test_listed_case_that_passes_fails_until_its_line_goes():
    f, _, misses, fails = tally([rec("a", True), rec("b", False)], ["a", "b"], {"a": "why"})
    assert (f, len(misses)) == (2, 0)
    assert sorted(x[0] for x in fails) == ["a", "b"]


def test_listed_case_not_run_and_crashed_case_fail():
    f, _, _, _ = tally([rec("a", True)], ["a", "b"], {"c": "why"})
    assert f == 2          # c listed but never run, b ran without a record


def test_garbled_record_cannot_pass():
    with pytest.raises(CantRun):
        tally([dict(case="a")], ["a"], {})


def test_misses_file(tmp_path):
    p = tmp_path / "m.txt"
    p.write_text("# comment\n\ncase_a  its reason\n")
    assert listed_misses(str(p)) == {"case_a": "its reason"}
    p.write_text("case_a\n")
    with pytest.raises(CantRun):
        listed_misses(str(p))
    p.write_text("case_a one\ncase_a two\n")
    with pytest.raises(CantRun):
        listed_misses(str(p))
    with pytest.raises(OSError):
        listed_misses(str(tmp_path / "missing.txt"))


def test_committed_misses_file_reads():
    assert all(reason for reason in listed_misses().values())
