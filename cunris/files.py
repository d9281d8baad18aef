"""Reading of measurement and result files."""

from pathlib import Path


def read_text(path, error):
    """Whole text of path, or the exception class error with a plain message."""
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise error(f"{path}: no such file") from None
    except (OSError, UnicodeDecodeError) as failure:
        raise error(f"{path}: cannot read: {failure}") from None
