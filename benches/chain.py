"""Chain bench: the first calibration and the recalibration decks, run side by side."""
import os
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from post_common import compose  # noqa: E402

ROOT = Path.cwd()
RUN = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "chain")).resolve()
DECKS = (("chain.sp", "post_chain.py"), ("chain_recal.sp", "post_chain_recal.py"))


def main():
    try:
        includes = (os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    except KeyError as missing:
        print(f"no figure: {missing} is not set: the chain bench runs under signoff",
              file=sys.stderr)
        return 1
    RUN.mkdir(parents=True, exist_ok=True)

    runs = []
    for template, _ in DECKS:
        deck = compose(template, RUN, includes)
        log = deck.with_suffix(".log")
        with open(log, "w") as out:
            process = subprocess.Popen(["ngspice", "-b", deck.name], cwd=RUN, stdout=out,
                                       stderr=subprocess.STDOUT)
        runs.append((deck, log, process))
    failed = False
    for deck, log, process in runs:
        if process.wait() != 0 or "\nError" in log.read_text():
            print(f"no figure: ngspice failed on {deck.name}, see {log.name}", file=sys.stderr)
            failed = True
    if failed:
        return 1

    env = dict(os.environ, SIGNOFF_DIR=str(RUN))
    for _, post in DECKS:
        result = subprocess.run([sys.executable, str(ROOT / "benches" / post)], env=env,
                                cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
                                text=True)
        sys.stdout.write(result.stdout)
        sys.stderr.write(result.stderr)
        failed |= result.returncode != 0
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
