"""Reading the tool's TOML and JSON inputs"""

import json
import os
import tempfile
import tomllib
from pathlib import Path

from bridgesizer.errors import DesignError


def read_toml(path, what):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise DesignError(f"{what} {path} does not exist") from None
    except OSError as error:
        raise DesignError(f"{what} {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise DesignError(f"{what} {path} is not valid TOML: {error}") from None


def read_json(path, what, hint=""):
    try:
        with open(path) as handle:
            return json.load(handle)
    except FileNotFoundError:
        raise DesignError(f"{what} {path} does not exist{hint}") from None
    except OSError as error:
        raise DesignError(f"{what} {path}: {error.strerror}") from None
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise DesignError(f"{what} {path} is not valid JSON: {error}") from None


def shown(path):
    """A path as generated files record it, relative so that no machine path is written."""
    return Path(os.path.relpath(Path(path).absolute())).as_posix()


def write_json(path, content):
    return write_text(path, json.dumps(content, indent=2) + "\n")


def write_text(path, text):
    """Write text beside path under a temporary name and move it into place."""
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(prefix=f".{path.name}.", suffix=".tmp", dir=path.parent)
    try:
        with os.fdopen(handle, "w") as out:
            out.write(text)
        os.chmod(temporary, 0o644)
        os.replace(temporary, path)
    except BaseException:
        if os.path.exists(temporary):
            os.unlink(temporary)
        raise
    return path
