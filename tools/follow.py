"""Print a command bench's log as signoff runs it, line by line, until signoff ends.

Usage: follow.py PID FOLDER FIGURE. PID is the signoff process, FOLDER its --out folder.
Exits 0 when FIGURE was printed, whatever signoff's own verdict on the bench's other rows.
"""
import glob
import os
import re
import sys
import time


def running(pid):
    try:
        os.kill(pid, 0)
    except OSError:
        return False
    return True


def main(pid, folder, figure):
    pattern = re.compile(rf"^{re.escape(figure)} = (\S+)$")
    shown, found = 0, None
    while True:
        alive = running(pid)
        logs = glob.glob(os.path.join(folder, "spec", "*", "*", "command.log"))
        if len(logs) > 1:
            print(f"follow: more than one bench log under {folder}")
            return 1
        lines = open(logs[0]).read().splitlines(keepends=True) if logs else []
        # the last line may still be written, so only whole lines are shown
        whole = [line for line in lines if line.endswith("\n")]
        for line in whole[shown:]:
            print(line, end="", flush=True)
            match = pattern.match(line.strip())
            if match:
                found = match.group(1)
        shown = len(whole)
        if not alive:
            break
        time.sleep(2)
    if found is None:
        print(f"follow: the bench ended without printing {figure}")
        return 1
    return 0


if __name__ == "__main__":
    if len(sys.argv) != 4:
        print(__doc__)
        sys.exit(2)
    sys.exit(main(int(sys.argv[1]), sys.argv[2], sys.argv[3]))
