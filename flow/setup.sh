#!/usr/bin/env bash
# setup.sh -- print the Python interpreter the sign-off uses, installing it if needed.
# Uses $PYTHON_EXE (or python3) when it imports klayout.db; otherwise makes .venv in the repo and
# installs the pinned requirements.txt there. Everything else (ngspice, magic, klayout, the kit)
# is checked by flow/kitcheck.tcl.
set -u
repo=$(cd "$(dirname "$0")/.." && pwd)
for py in "${PYTHON_EXE:-}" "$repo/.venv/bin/python" python3; do
    [ -n "$py" ] && command -v "$py" > /dev/null 2>&1 && "$py" -c "import klayout.db" > /dev/null 2>&1 && { command -v "$py"; exit 0; }
done
echo "setup: installing $(grep -v '^#' "$repo/requirements.txt" | xargs) into $repo/.venv" >&2
python3 -m venv "$repo/.venv" >&2 && "$repo/.venv/bin/pip" install -q -r "$repo/requirements.txt" >&2 \
  && "$repo/.venv/bin/python" -c "import klayout.db" >&2 && { echo "$repo/.venv/bin/python"; exit 0; }
echo "setup: could not provide a Python with the klayout module" >&2
exit 2
