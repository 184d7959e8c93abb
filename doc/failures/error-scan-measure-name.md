# The bench's error scan took a measure for an ngspice error

- Seen: in the CI run of commit 514249b every conversion run ran through and printed its count, yet all twelve
  gave no value: deck_bench reported "ngspice failed in mean128: ['error_pct_fs = 0.00000e+00']".
- Cause: kcount.errors, which deck_bench shares with the count and trim benches, flagged every log line that
  starts with "error", and the conversion deck's own measure is named error_pct_fs. The trim and count decks
  print no such name, so the pattern had never met one.
- Fix: the pattern needs "error" as a whole word (commit 31edfc9), which still finds "ERROR: fatal error" and
  "Error on line". A test holds both kinds of line, and the deck bench's test log now carries the measure,
  which fails three of its tests under the old pattern. The CI run of 31edfc9 gave every conversion run a figure.
