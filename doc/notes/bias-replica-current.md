# Bias: GP missed VC by 12 mV

With the VCARCM buffer in place, the adder testbench at typical gave GP 12.0 mV above VC. Three systematic errors added up:

- The four-unit nfet stack under the replica drew 2.07 uA, while the W=4 pfet that returned the current into VC gave 3.0 uA. The 0.93 uA difference flowed down the ladder and raised VC.
- At 2.07 uA the replica (W=10) ran at 0.21 uA/um against 0.24 uA/um in the followers, so its Vsg was lower.
- The buffer, with a short input pair and L=2 mirror, added 4.6 mV of systematic offset.

We now feed MPI from a pfet diode (MPIR) driven by a copy of the replica stack, so the returned current matches the drawn one by construction. The replica width is 8.5 um to match the follower density at the real stack current, and the buffer pair is L=1 with an L=4 mirror. The error is now 1.6 mV at typical and under 4 mV at the other three corners.
