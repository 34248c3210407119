"""Prints the .spiceinit folder that ngspice would read, and fails when it holds no .spiceinit."""
import os
import pathlib
import sys

folder = pathlib.Path(os.environ["SPICE_USERINIT_DIR"])
print(f"init = {folder}")
sys.exit(0 if (folder / ".spiceinit").exists() else 3)
