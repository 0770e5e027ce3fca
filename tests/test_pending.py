import pytest

from imad.pending import PendingError, check, check_file, rows


def test_rows_are_read():
    assert rows("fresh:liberty:sg13g2_buf_8/typ_1p20V_25C/present  not built yet\n\n") == [
        ("fresh:liberty:sg13g2_buf_8/typ_1p20V_25C/present", "not built yet")]


@pytest.mark.parametrize("text", [
    "imad:nbti\n",
    "nokey not built yet\n",
    "imad:nbti not built yet\nimad:nbti not built yet\n",
])
def test_garbled_rows_fail(text):
    with pytest.raises(PendingError):
        rows(text)


@pytest.mark.parametrize("key", ["fresh:reference", "imad:unseen_points", "imad:timed_paths:sg13g2_buf_8"])
def test_an_accuracy_miss_may_not_stand(key):
    assert check(f"{key} not built yet: nothing judges it\n")
    with pytest.raises(PendingError, match="accuracy gate"):
        check(f"{key} median 31 % against the kit\n")


def test_other_misses_may_stand():
    assert check("imad:constraints hold 12 % over its second simulation\n")


def test_the_project_list_holds(tmp_path):
    assert check_file("signoff/pending")
    with pytest.raises(PendingError, match="does not exist"):
        check_file(tmp_path / "pending")
