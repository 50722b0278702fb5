# Model-range check of finished runs

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

# signoff's ngspice runs with model checks off, so a device whose draw leaves the model's
# valid range passes there silently; a plain ngspice run stops on it
REJECTED = re.compile(r"Fatal|could not find a valid modelname|is out of range|Error", re.I)


def check(deck):
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (deck.parent / "plain.log").write_text(log)
    found = REJECTED.search(log)
    return deck, done.returncode, found[0] if found else None


def main(argv):
    if len(argv) < 2:
        raise SystemExit("usage: python3 -m novif.modelcheck RUN_FOLDER [CORES]")
    folder = Path(argv[1])
    cores = int(argv[2]) if len(argv) > 2 else 1
    decks = sorted(folder.rglob("run.sp"))
    if not decks:
        raise SystemExit(f"modelcheck: no run.sp under {folder}")
    print(f"modelcheck: {len(decks)} decks under {folder}", flush=True)

    failed = 0
    with ThreadPoolExecutor(cores) as pool:
        for deck, code, found in pool.map(check, decks):
            status = "ok" if code == 0 and not found else f"FAILED ({found or f'exit {code}'})"
            failed += status != "ok"
            print(f"{deck.parent.relative_to(folder)}: {status}", flush=True)
    print(f"modelcheck: {len(decks) - failed} of {len(decks)} decks run in plain ngspice")
    sys.exit(1 if failed else 0)


if __name__ == "__main__":
    main(sys.argv)
