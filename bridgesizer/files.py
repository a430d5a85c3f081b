"""Reading the tool's TOML and JSON inputs"""

import json
import tomllib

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
