# Bias layout: the interleaved resistor runs 3 % lower in current

## Symptom

With the drawn bias extracted, the beta multiplier's unit current is 3.3 % under the schematic's at every corner (0.957 against 0.989 uA at tt, 0.734 against 0.759 uA at ss_cold, 1.296 against 1.341 uA at ff_hot), and the start-up takes 0.2 to 0.5 us longer.

## Cause

The two 125 um resistors are drawn as eight interleaved segments of 31.25 um so that they share one gradient. The kit's res_high_po model adds a contact head of about 409 Ohm and 0.247 um of length to every instance, so eight segments carry six heads more than the schematic's two resistors, about 2.7 % more resistance. LVS merges the segments and compares only the total length, which is equal.

## Fix

None in the circuit: every row is held on the extracted bias, and the lower current moves f_u and the start-up by a few percent inside their margins. The schematic keeps its two resistors. If the current must be exactly 1 uA again, the segments are shortened by 2.7 % (to about 30.4 um), or the schematic is drawn as the same eight segments so that schematic runs see it too.
