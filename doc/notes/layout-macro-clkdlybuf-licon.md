# Macro layout: the controller's delay cells fail Magic's poly rule

## Symptom

The first DRC of the assembled macro found 22 licon.8a errors (poly overlap of a poly contact under 0.08 um in one direction) in Magic's full rules, all inside the controller, in pairs 2.7 um apart.

## Cause

Every marker sat in a sky130_fd_sc_hd__clkdlybuf4s15_1, which the flow had placed as the port buffers of the controller's pins and for hold repair. Magic's rules find that cell's poly contacts short of poly in one direction, while the kit's KLayout deck passes it. The flow's own checks never run Magic, so the controller's own run was clean.

## Fix

The controller's flow configuration marks the clkdlybuf4s cells as not to be used, so the flow buffers the ports with buf cells and repairs hold with other delay cells. The routed controller then has no violation and keeps its slack (hold 0.146 ns, setup 2498 ns in the flow run after the change), and the macro's DRC passes in both decks.
