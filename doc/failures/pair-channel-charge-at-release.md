# The input pair's channel charge lifted the virtual grounds at release

- Seen: in the wake bench at tt, the common mode of the virtual grounds rose from VCM to +125 mV within
  50 ns of release, while the preset still held the outputs at VCM, and came back by half a cycle at a time
  through Cs. The output common mode followed it to -20 mV.
- Cause: in PD the folding sources are cut, so the folding nodes and the tail leaked to VSS. The pair then sat
  at VGS = VCM, strongly inverted, with about 0.3 pC in its channels. When the tail rose at release the
  channels emptied, and the virtual grounds, which float but for Cs and Ci, took that charge.
- Fix: two small PMOS hold the folding nodes at VDDA in PD (pavleak_ota xuf1, xuf2). The tail then rises
  until the pair is off, and the pair starts from weak inversion, as it works. The trim array is cut from the
  folding nodes in PD by two PMOS switches (pavleak_trim xop, xon), since its 528 um of cascode at zero gate
  voltage drew 5.2 uA in the ipd bench at ff 105 C once the folding nodes sat at VDDA.
