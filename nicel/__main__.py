"""nicel <command>: build | rules"""
import sys


def main() -> int:
    if len(sys.argv) < 2 or sys.argv[1] not in ("build", "rules"):
        print("usage: python3 -m nicel build [netlist.cdl ...] | rules [...]", file=sys.stderr)
        return 2
    cmd, rest = sys.argv[1], sys.argv[2:]
    if cmd == "build":
        from .synth import main as run
    else:
        from .rules import main as run
    return run(rest)


sys.exit(main())
