# Replica sources in dc_v1

When the MPL replica was first added to benches/dc_v1.sp, it came with its own source `ervc2 rvc2 0 xdut.vc2 0 1`. The deck already held `evc2` on the same node for the triode replicas. Two voltage sources in parallel made the matrix singular ("singular matrix: check node evc2#branch"), gmin and source stepping failed, and no figure was printed.

The MPL replica now uses the existing node rvc2, and the testbench adds only the source for PB. When a replica is added to a testbench, check first whether a source already copies the net.
