# Supply lost in the buffer block's long port list

The first transient of the whole converter (convert bench at tt) showed every pfet of sar_buffers on a node named `{vdd}` inside the core instead of the supply, so all buffer outputs sat at 0 V.

## Cause

ngspice reads a node of a subcircuit call as the parameter of the same name once it stands beyond about the 96th node of the call. sar_buffers has 110 ports with `vdd vss` last, and the decks define the parameter `vdd`, so the core's `vdd` became a floating node. A call with 90 nodes was read correctly and one with 97 was not (plain ngspice 45, with or without the hsa mode).

## Fix

The supplies are the first two ports of sar_buffers, and the core calls it as `xbuffers vdd vss clk pd ...`. Any later block with a long port list must put every node that shares a name with a parameter (vdd, vref) among its first ports.
