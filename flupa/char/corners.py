import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import ROOT
from . import CharError

CONFIG = ROOT / "signoff" / "npcpl.toml"


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    res: str
    cap: str
    liberty: str

    @property
    def library(self):
        return Path(self.liberty).stem

    def describe(self):
        return f"{self.process}, {self.vdd:g} V, {self.temp:g} C"


def read(config=CONFIG):
    """The signoff configuration as a table."""
    config = Path(config)
    try:
        return tomllib.loads(config.read_text())
    except FileNotFoundError:
        raise CharError(f"no configuration {config}") from None
    except tomllib.TOMLDecodeError as error:
        raise CharError(f"garbled configuration {config}: {error}") from None


def load(config=CONFIG):
    """The library's corners, as the signoff configuration lists them with their Liberty files."""
    config = Path(config)
    data = read(config)
    corners = {}
    for entry in data.get("corner", []):
        try:
            libraries = entry["lib"]
            if len(libraries) != 1:
                raise CharError(f"{config}: corner {entry['name']} must name one Liberty file")
            corners[entry["name"]] = Corner(
                name=entry["name"],
                process=entry["process"],
                vdd=float(entry["vdd"]),
                temp=float(entry["temp"]),
                res=entry.get("res", "typ"),
                cap=entry.get("cap", "typ"),
                liberty=libraries[0],
            )
        except (KeyError, TypeError, ValueError) as error:
            raise CharError(f"{config}: a corner lacks {error}") from None
    if not corners:
        raise CharError(f"{config}: no [[corner]]")
    return corners


def select(text, corners):
    names = [name.strip() for name in text.split(",") if name.strip()]
    if not names:
        raise CharError("no corner given")
    unknown = [name for name in names if name not in corners]
    if unknown:
        raise CharError(f"unknown corner '{unknown[0]}' (corners: {', '.join(corners)})")
    return [corners[name] for name in names]
