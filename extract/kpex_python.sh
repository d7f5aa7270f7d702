#!/bin/sh
# Prints the first Python >= 3.12 with venv on PATH (klayout-pex needs >= 3.12): every
# python3.1N and python3 of every PATH folder in turn, so that a version manager's shim that
# cannot run a version does not hide the system's. Exit 1, printing nothing, if there is none.
IFS=:
for d in $PATH; do
  for p in "$d"/python3.1[2-9] "$d"/python3; do
    [ -x "$p" ] || continue
    # the interpreter itself, not a shim that may find another one later
    exe=$("$p" -c 'import sys, ensurepip, venv; print(sys.executable) if sys.version_info >= (3, 12) else sys.exit(1)' 2>/dev/null) &&
      [ -n "$exe" ] && { echo "$exe"; exit 0; }
  done
done
exit 1
