# ==============================================================================
# runfolder.py  bench run folder, supply and sweep files
# ==============================================================================

import argparse
import os
import sys
from pathlib import Path


def fail(script, message):
    print(f"{script}: error: {message}", file=sys.stderr)
    sys.exit(1)


def sweep_files(script, description, names):
    """The run folder's sweep files by key, and the supply, from the command line.

    The folder defaults to $SIGNOFF_DIR and the supply to $SIGNOFF_VDD. Any
    missing folder, supply or file ends the script with an error.
    """
    parser = argparse.ArgumentParser(description=description)
    parser.add_argument("folder", nargs="?", default=os.environ.get("SIGNOFF_DIR"),
                        help="run folder, default $SIGNOFF_DIR")
    parser.add_argument("--vdd", type=float, default=os.environ.get("SIGNOFF_VDD"),
                        help="supply in V, default $SIGNOFF_VDD")
    arguments = parser.parse_args()
    if arguments.folder is None:
        fail(script, "no run folder: give DIR or set SIGNOFF_DIR")
    if arguments.vdd is None or not arguments.vdd > 0:
        fail(script, "no supply: give --vdd or set SIGNOFF_VDD")

    folder = Path(arguments.folder)
    if not folder.is_dir():
        fail(script, f"{folder}: no such folder")
    paths = {key: folder / name for key, name in names.items()}
    missing = [path.name for path in paths.values() if not path.is_file()]
    if missing:
        fail(script, f"{folder}: missing {', '.join(missing)}")
    return paths, arguments.vdd
