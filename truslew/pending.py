"""Reader of signoff/pending, the list of what is not met yet."""

from pathlib import Path


class PendingError(ValueError):
    pass


def miss_key(case):
    """The row under which an own test case that fails is listed."""
    return f"truslew:miss/{case}"


def keys(path="signoff/pending"):
    """The first word of every row."""
    path = Path(path)
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise PendingError(f"{path}: pending list not found") from None
    except UnicodeDecodeError:
        raise PendingError(f"{path}: pending list is not text") from None
    return {line.split()[0] for line in text.splitlines() if line.split()}


def is_listed(found, case):
    return miss_key(case) in found
