# OTRA error amplifier loads at slow_hot

## What failed

With the amplifier loads (MPLR, MPLP, MPLN) at pfet_01v8_lvt 16/16, benches/otra.sp at slow_hot on the schematic gave a virtual-ground error of -6.8 mV. The bias block puts VCM at 0.51 V at slow_hot, so the replica MNAR carried 22 uA against 7 uA at typical, and the long load needed so much Vsg that AR fell to 0.30 V while GP sat at 1.04 V. The drain voltage difference between MNAR and MNAP then shifted the virtual grounds.

## Fix

The loads are 32/8, so AR stays closer to GP. The worst virtual-ground error over the four corners is 2.3 mV (fast_hot), and it is 0.4 mV at typical. The amplifier current still follows VCM - Vt, which is why the otra draws 236 uA at slow_hot against 191 uA at typical.
