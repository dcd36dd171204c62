# tests/faults/lib.sh -- sourced by the tests: a copy of the project with one planted fault applied.
# Each planted fault is a patch in this folder (tests/faults/NAME.patch) whose first lines say that it
# is a deliberate test bug, what it breaks and which check must catch it. The product holds no fault
# switch: a test copies the project's sources, applies the patch there and runs make or the tool in
# the copy (with its own run folder).
#
# fault_copy NAME DEST [ITEM...] -- DEST (made anew) gets a copy of the working tree's ITEMs (default:
#   Makefile requirements.txt flow ota mdac spec; paths relative to the repository), then
#   tests/faults/NAME.patch is applied in DEST with `patch -p1`, strictly: no fuzz, no reversed-patch
#   guess, no questions, no .orig/.rej files. Returns 0 only if every hunk applied and the copy differs
#   from the source; otherwise prints one line "fault NAME: ..." and returns 1 (the calling test FAILS:
#   a fault that is not planted proves nothing).
fault_repo=$(cd "$(dirname "${BASH_SOURCE[0]}")/../.." && pwd)
fault_copy() {
    local name=$1 dest=$2; shift 2
    local items=("$@"); [ ${#items[@]} -gt 0 ] || items=(Makefile requirements.txt flow ota mdac spec)
    local p=$fault_repo/tests/faults/$name.patch
    [ -f "$p" ] || { echo "fault $name: $p not found"; return 1; }
    grep -q "DELIBERATE TEST BUG" <(head -3 "$p") || { echo "fault $name: $p does not say in its first lines that it is a deliberate test bug"; return 1; }
    rm -rf "$dest"; mkdir -p "$dest" || { echo "fault $name: cannot create $dest"; return 1; }
    local it
    for it in "${items[@]}"; do
        mkdir -p "$dest/$(dirname "$it")"
        cp -r "$fault_repo/$it" "$dest/$it" || { echo "fault $name: cannot copy $it"; return 1; }
    done
    local out
    out=$(patch -p1 -d "$dest" -f -F0 -r - --no-backup-if-mismatch -i "$p" < /dev/null 2>&1) \
        || { echo "fault $name: the patch does not apply to the current sources: $(echo "$out" | tr '\n' ' ' | cut -c1-300)"; return 1; }
    # every file the patch names must differ from the source now
    local f n=0
    for f in $(sed -n 's#^+++ b/\([^[:space:]]*\).*#\1#p' "$p"); do
        n=$((n+1))
        if cmp -s "$fault_repo/$f" "$dest/$f"; then echo "fault $name: $f unchanged after the patch"; return 1; fi
    done
    [ $n -gt 0 ] || { echo "fault $name: the patch names no file"; return 1; }
    return 0
}
