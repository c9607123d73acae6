import os
import pathlib
import sys
import time

deck = pathlib.Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.sp"
if not deck.is_file():
    print(f"minutes: no deck at {deck}", file=sys.stderr)
    sys.exit(1)
print(f"run_minutes = {(time.time() - deck.stat().st_mtime) / 60:.2f}")
