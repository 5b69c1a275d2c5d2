import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# the batch deck has no write commands, so ngspice names its rawfile on the command line
RAWFILE_ARGUMENTS = {"rc_lowpass_batch.sp": ["-r", "rc_lowpass_batch.raw"]}


@pytest.fixture(scope="session")
def cases(tmp_path_factory) -> Path:
    # write the raw files from their decks, each as its comment says
    folder = tmp_path_factory.mktemp("cases")
    for deck in sorted((ROOT / "tests" / "cases").glob("*.sp")):
        shutil.copy(deck, folder)
        command = ["ngspice", "-b", *RAWFILE_ARGUMENTS.get(deck.name, []), deck.name]
        subprocess.run(command, cwd=folder, check=True, capture_output=True, timeout=120)
    return folder
