# The count bench read the state on a dip at the strobe

- Seen: kcount at fast missed by 8 counts on commit 61509a4 with the extracted OTA, CMFB and SC network
  (109 on transistors, 101 from the model), and by 4 on e414847 with schematics. The transfer gain
  fitted from the tracking steps was 0.886 to 0.914 at every corner, where Cs = Ci should give close to 1.
- Cause: the bench read each state at the comparator's strobe. The outputs dip with the start of phi1,
  when the CMFB's refresh caps, which hold no differential charge, join them, and the OTA restores them
  within about 20 ns. A copy of the count deck that wrote the waveform (outside signoff) showed the
  difference at the strobe at 0.8776 of its settled value over the whole count, on a slope of several
  mV a nanosecond, so the bench's reads carried a scale and a timing error of a few per cent. Read at the
  end of phi2 instead, the same run gives a transfer gain of 0.9925, a count of 1.1964 mV a cycle at
  p = 0.99973 (the leak runs' p), and the model's difference equation, stepped in Python with those
  figures, counts 110 against 109.
- Fix: the bench reads each state 20 ns before the CLK edge, at the settled end of phi2, as the trim bench
  does; the bit is still read after the strobe. The comparator deciding on 0.88 of the state moves only
  its threshold referred to the state, by 14 %, which a single-bit decision does not feel.
