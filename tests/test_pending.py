import pytest

from truslew import pending
from truslew.pending import PendingError

CASE = "tables-point-sg13_hv_nmos-w5-ng2"


def test_exactly_named_miss_is_listed(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"truslew:tables   swept\n\ntruslew:miss/{CASE}   narrow fingers of the model\n")
    assert pending.is_listed(pending.keys(path), CASE)


def test_wildcard_and_prefix_rows_do_not_list_a_miss(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"truslew:miss/*   any own case\ntruslew:miss/{CASE}-old   an older name\n{CASE}   no prefix\n")
    assert not pending.is_listed(pending.keys(path), CASE)


def test_missing_pending_file_is_an_error(tmp_path):
    with pytest.raises(PendingError, match="pending list not found"):
        pending.keys(tmp_path / "pending")


def test_pending_file_that_is_not_text_is_an_error(tmp_path):
    path = tmp_path / "pending"
    path.write_bytes(b"truslew:miss/\xff\xfe   garbled\n")
    with pytest.raises(PendingError, match="not text"):
        pending.keys(path)

