# kl_common.sh -- sourced by drc.sh and lvs.sh: checks shared by the two KLayout wrappers.
# kl_prepare DECK GDS TOP: sets kit, py, deck (the kit's DECK script); prints nokit and exits 3
# without the kit; exits 64 when GDS is missing or has no cell TOP.
kl_prepare() {
    kit=${PDK_ROOT:-}/ihp-sg13g2
    if [ -z "${PDK_ROOT:-}" ] || [ ! -d "$kit" ]; then echo "nokit"; echo "ERROR: \$PDK_ROOT/ihp-sg13g2 not found (PDK_ROOT='${PDK_ROOT:-}')" >&2; exit 3; fi
    py=${PYTHON_EXE:-python3}
    deck=$kit/libs.tech/klayout/tech/$1
    [ -f "$deck" ] || { echo "nokit"; echo "ERROR: $deck missing" >&2; exit 3; }
    [ -f "$2" ] || { echo "ERROR: GDS file '$2' not found" >&2; exit 64; }
    # kl_util.py prints the one-line error (file and missing cell, or unreadable file)
    "$py" "$here/kl_util.py" cells "$2" "$3" || exit 64
}
