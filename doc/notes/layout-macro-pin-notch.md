# Macro layout: metal 2 stubs into the controller's pins

## Symptom

DRC of the macro found metal-2 spacing errors of 0.04 um at every controller pin that a row cell meets, just inside the controller's edge.

## Cause

The flow's pins are labelled from the die edge to 0.485 um inside it, but the drawn metal 2 of each pin starts only 0.34 um inside. The macro's stubs, 0.26 um wide for their via landings, stopped 0.3 um inside, so a 0.04 um gap was left between the stub and the pin's own wire, and the wider stub came near the controller's wires beside the pin.

## Fix

The last 0.5 um of each stub is drawn at the pin's own width of 0.14 um and runs 0.5 um into the controller, overlapping the pin's drawn wire.
