# Case file for tests/suite_spec.sh: DESIGN.md reason lines for limits changed from the brief
# (format read by flow/spec_vs_brief.tcl). Not a design record.
- `current` limit 3 -> 6 mA: case: the limit at exactly 2x the brief's figure.
- `current` limit 3 -> 6.3 mA: case: a reason given, but 2.1x the brief's figure.
- `current` limit 3 -> 4 mA: case: a change within 2x with its reason.
- `gain` limit 50 -> 44 dB: case: exactly 6 dB below the brief's figure.
- `gain` limit 50 -> 43.9 dB: case: a reason given, but 6.1 dB below.
- `pm` limit 55 -> 45 deg: case: exactly 10 deg below the brief's figure.
- `pm` limit 55 -> 44.9 deg: case: a reason given, but 10.1 deg below.
