# Macro layout: supply straps at the ports' pitch

## Symptom

DRC found metal-3 and metal-4 spacing errors wherever a supply strap left a block beside a signal port: at the gain network's corner, the bias's left edge, stage 2's left edge and the divider's channel.

## Cause

The blocks put their ports 0.8 um apart on metal 3. The straps from each block's AVDD and VSS ports to the rings were drawn 0.8 um wide, which leaves 0.2 um to a 0.4 um signal wire at that pitch.

## Fix

The straps are 0.4 um wide like the signal wires. Each carries at most a few tens of microamperes, so the drop along any strap stays under a microvolt. Only the rings and the controller's DVDD and VSS straps are wider.
