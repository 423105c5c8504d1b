"""Typed, frozen parameter dataclasses loaded from TOML, every field validated before any write.

A field declares its unit, allowed range and grid with `param(...)`; `from_dict` turns a TOML table
into the dataclass or raises ParamError naming the field, its value and what is allowed.
"""
from __future__ import annotations

import dataclasses
import math
import tomllib
import typing
from pathlib import Path
from typing import Any, TypeVar


class ParamError(ValueError):
    """A parameter set was rejected; the message names the field, its value and the allowed range."""


T = TypeVar("T")


def param(default: Any, *, lo: float | None = None, hi: float | None = None, grid: float | None = None,
          choices: tuple | None = None, unit: str = "", doc: str = "") -> Any:
    """A dataclass field with its validation rules."""
    meta = dict(lo=lo, hi=hi, grid=grid, choices=choices, unit=unit, doc=doc)
    return dataclasses.field(default=default, metadata=meta)


def allowed(f: dataclasses.Field) -> str:
    m = f.metadata
    parts = []
    if m.get("choices"):
        parts.append("one of " + ", ".join(repr(c) for c in m["choices"]))
    if m.get("lo") is not None or m.get("hi") is not None:
        parts.append(f"{m.get('lo')} to {m.get('hi')} {m.get('unit', '')}".strip())
    if m.get("grid"):
        parts.append(f"on a {m['grid']} grid")
    return "; ".join(parts) or "any value of its type"


def _check_value(path: str, f: dataclasses.Field, ftype: Any, value: Any) -> Any:
    m = f.metadata
    if ftype is float:
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ParamError(f"{path} = {value!r}: must be a number ({allowed(f)})")
        value = float(value)
        if not math.isfinite(value):
            raise ParamError(f"{path} = {value!r}: must be finite ({allowed(f)})")
    elif ftype is int:
        if isinstance(value, bool) or not isinstance(value, int):
            raise ParamError(f"{path} = {value!r}: must be an integer ({allowed(f)})")
    elif ftype is str:
        if not isinstance(value, str):
            raise ParamError(f"{path} = {value!r}: must be a string ({allowed(f)})")
    elif ftype is bool:
        if not isinstance(value, bool):
            raise ParamError(f"{path} = {value!r}: must be true or false")
    if m.get("choices") and value not in m["choices"]:
        raise ParamError(f"{path} = {value!r}: not allowed; allowed: {allowed(f)}")
    lo, hi = m.get("lo"), m.get("hi")
    if (lo is not None and value < lo) or (hi is not None and value > hi):
        raise ParamError(f"{path} = {value!r}: out of range; allowed: {allowed(f)}")
    grid = m.get("grid")
    if grid and abs(value / grid - round(value / grid)) > 1e-6:
        raise ParamError(f"{path} = {value!r}: off grid; allowed: {allowed(f)}")
    return value


def _field_default(f: dataclasses.Field) -> Any:
    if f.default_factory is not dataclasses.MISSING:
        return f.default_factory()
    return None if f.default is dataclasses.MISSING else f.default


def from_dict(cls: type[T], data: Any, path: str = "", base: T | None = None) -> T:
    """Build the frozen dataclass `cls` from a TOML table; missing keys keep the values of `base`
    (the field's own default instance for a nested block, e.g. the 1.8 V clamp's defaults)."""
    if not isinstance(data, dict):
        raise ParamError(f"{path or cls.__name__}: must be a table, got {data!r}")
    hints = typing.get_type_hints(cls)
    fields = {f.name: f for f in dataclasses.fields(cls)}
    unknown = sorted(set(data) - set(fields))
    if unknown:
        where = path or "top level"
        raise ParamError(f"{where}: unknown key(s) {', '.join(unknown)}; allowed: {', '.join(fields)}")
    values = {}
    for name, value in data.items():
        f, ftype = fields[name], hints[name]
        fpath = f"{path}.{name}" if path else name
        if dataclasses.is_dataclass(ftype):
            values[name] = from_dict(ftype, value, fpath, _field_default(f))
        else:
            values[name] = _check_value(fpath, f, ftype, value)
    obj = dataclasses.replace(base, **values) if base is not None else cls(**values)
    check = getattr(obj, "check", None)
    if check:
        check(path)  # cross-field rules of the block
    return obj


def load_toml(path: str | Path) -> dict:
    path = Path(path)
    if not path.is_file():
        raise ParamError(f"parameter file {path}: no such file")
    try:
        with path.open("rb") as fh:
            return tomllib.load(fh)
    except tomllib.TOMLDecodeError as exc:
        raise ParamError(f"parameter file {path}: not valid TOML: {exc}") from exc


def to_dict(obj: Any) -> dict:
    return dataclasses.asdict(obj)
