# Count bench under mismatch: the trim code belongs to another draw

- Seen: on mismatch samples 1 and 3 at tt the trim search chose codes 294 and 245, and the leak transients at those codes then gave an offset of 720 and 932 uV per cycle. Phase I at that offset would charge Ci far past the linear range, and the count runs were stopped. Sample 2, with code 257, left 28 uV per cycle and met the row.
- Cause: the header sets one seed and every device draws in netlist order. The trim deck instantiates its own blocks first, so its devices draw differently from the modulator of the leak and count decks, and the code nulls an offset that the counted part does not have.
- Fix: the bench now refuses a run whose phase I level lies outside the 0.4 V linear range, so such a sample fails at once. The trim search must run on the modulator of the rig, instantiated before any other subcircuit, so that it shares the count decks' draw. The wrapper keeps the text before the deck's body the same for this reason.
