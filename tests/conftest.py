# Test set-up

import sys
from pathlib import Path

# Put scripts/ on the path, as running a script from there does, so that scripts
# loaded by their file location find the modules they share.
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
