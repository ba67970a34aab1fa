import os
import subprocess
from pathlib import Path


class MeasurementError(ValueError):
    pass


class DataFileError(MeasurementError):
    pass


class FrequencyRangeError(MeasurementError):
    pass


def read_text_file(path):
    path = Path(path)
    if not path.is_file():
        raise DataFileError(f"{path}: no such file")
    try:
        return path.read_text(encoding="ascii")
    except UnicodeDecodeError as error:
        raise DataFileError(f"{path}: not a text file ({error})") from None


def run_folder():
    """The run folder that signoff names, or the working folder outside signoff."""
    folder = os.environ.get("SIGNOFF_DIR")
    if folder is None:
        return Path.cwd()
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is set but empty")
    return Path(folder)


def environment_path(name):
    """A path that signoff hands a command bench, which must exist."""
    value = os.environ.get(name)
    if not value:
        raise MeasurementError(f"{name} is not set; this bench runs under signoff")
    path = Path(value)
    if not path.exists():
        raise MeasurementError(f"{name}={value} does not exist")
    return path


def netlist_kind(cells):
    """'extracted core' when the cells.spice that signoff wrote for a run opens with a comment
    saying that Magic extracted it, else 'schematic'."""
    text = read_text_file(cells)
    for line in text.splitlines():
        if not line.startswith("*"):
            break
        if "extracted by magic" in line.lower():
            return "extracted core"
    return "schematic"


def git_commit():
    """Short hash of the checkout's HEAD."""
    try:
        result = subprocess.run(["git", "rev-parse", "--short", "HEAD"],
                                cwd=Path(__file__).resolve().parent.parent,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise MeasurementError("git is not on PATH") from None
    if result.returncode != 0:
        raise MeasurementError(f"git rev-parse failed: {result.stderr.strip()}")
    return result.stdout.strip()
