# Gated clock shorted to the latch state in the buffer row

LVS of the first drawn sar_buffers found one net fewer in the layout than in the schematic: clk_gb and gate_on were one net (`signoff run signoff/sar_buffers.toml --only drc,lvs,pex`).

## Cause

A net between neighbouring gates was drawn as a met1 jumper at the height of the gate contacts, from the output of the first gate to the input contact of the next. That suits a chain of inverters, whose output column lies between the two contacts. The nand that drives clk_gb has its output in its middle column and its gate_on contact in its right column, so the jumper to clk_drive ran across that contact.

## Fix

clk_gb runs on a met1 track over the pfets, as the latch's own nets do, and jumpers are kept for inverter chains. LVS then matched all 198 devices and 110 ports.
