import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from aaric import loop, ngspice  # noqa: E402


def main():
    env = loop.Environment.from_signoff(os.environ)
    _, settled = loop.fit_and_settle(env, log=lambda text: print(text, flush=True))
    print(f"start_error_ps = {settled.start_error * 1e12:.1f}")
    print(f"static_error_ps = {settled.static_error * 1e12:.1f}")
    print(f"locked_cycles = {settled.locked}")


if __name__ == "__main__":
    try:
        main()
        print(f"cpu_s = {ngspice.cpu_seconds():.0f}")
    except (loop.RunFailed, ValueError) as error:
        print(f"settle bench failed: {error}", file=sys.stderr)
        sys.exit(1)
