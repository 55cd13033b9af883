# Sequencer reset under d_cosim

With the electrode already off when PD fell, FLAG rose 21 us after PD at fast_hot, inside the 34 us mask. The system testbench held PD high from t = 0. Under d_cosim the RTL's registers start unknown, and the asynchronous clear is written as `posedge pd`, so a PD that is high from the start clears nothing. The output bridge then drove a mid level, which the boundary buffer turned into a full one.

We changed the benches, not the sequencer, because a chip's power-on reset gives a PD edge:

- The system and power testbenches start with PD low and raise it 0.2 us later, then release it as before.
- The system testbench ends with a second power-down and a wake-up with the electrode off (v1 = 400 mV). FLAG must stay low through the whole mask and be high 98 us after PD falls. At typical it rises 34.25 us after PD falls, at the end of the mask, and at slow_hot 53.25 us after, once DEMOD has crossed VTH.
- flag_errors also reads the sequencer's own output (the bridge, before the buffer), and a mid level there counts as a wrong sample.
