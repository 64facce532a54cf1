import os
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]


def bench_folder(prefix):
    """The sign-off's run folder ($SIGNOFF_DIR), or a new folder under build/ for a run by hand."""
    if os.environ.get("SIGNOFF_DIR"):
        folder = Path(os.environ["SIGNOFF_DIR"]).resolve()
        folder.mkdir(parents=True, exist_ok=True)
        return folder
    (ROOT / "build").mkdir(exist_ok=True)
    return Path(tempfile.mkdtemp(prefix=f"{prefix}_", dir=ROOT / "build"))


def cpu_seconds(start):
    """CPU of this process since start (a time.process_time() reading) and of every child it has waited for."""
    children = os.times()
    return time.process_time() - start + children.children_user + children.children_system
