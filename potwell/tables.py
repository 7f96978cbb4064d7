# ---------------------------------------------------------------------------
# tables.py   reads one TOML file of the project
# ---------------------------------------------------------------------------

import pathlib
import tomllib


def read(path, what, error):
    """The parsed contents of path; error names what is missing or garbled."""
    path = pathlib.Path(path)
    try:
        text = path.read_bytes()
    except OSError as problem:
        raise error(f"cannot read {what} {path}: {problem.strerror}") from None
    try:
        return tomllib.loads(text.decode("utf-8"))
    except (UnicodeDecodeError, tomllib.TOMLDecodeError) as problem:
        raise error(f"{what} {path} is garbled: {problem}") from None
