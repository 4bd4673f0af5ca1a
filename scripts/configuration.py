#!/usr/bin/env python3
# Sign-off configuration reader

import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TABLES = ("corner", "bench", "spec", "cell")


class ConfigurationError(Exception):
    pass


def read_toml(path):
    try:
        with open(ROOT / path, "rb") as handle:
            return tomllib.load(handle)
    except FileNotFoundError:
        raise ConfigurationError(f"configuration {path} is missing") from None
    except tomllib.TOMLDecodeError as error:
        raise ConfigurationError(f"configuration {path} cannot be read: {error}") from None


def load_configuration(path, seen=None):
    """{table: entries} of corners, benches and rows of a configuration and of every file it
    includes, included files first; each entry names the file that defines it under "file"."""
    seen = set() if seen is None else seen
    if path in seen:
        raise ConfigurationError(f"configuration {path} includes itself")
    seen.add(path)
    data = read_toml(path)
    included = data.get("include", [])
    merged = {table: [] for table in TABLES}
    for child in [included] if isinstance(included, str) else included:
        for table, entries in load_configuration(child, seen).items():
            merged[table] += entries
    for table in TABLES:
        merged[table] += [dict(entry, file=path) for entry in data.get(table, [])]
    return merged


def run_logs(folder, bench):
    """The logs of a bench's runs in a signoff output folder: a deck leaves run.log,
    a command (trim, trim_dac) command.log."""
    runs = Path(folder) / "spec" / bench
    return sorted(runs.glob("*/run.log")) + sorted(runs.glob("*/command.log"))
