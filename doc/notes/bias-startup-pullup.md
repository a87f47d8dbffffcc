# Start-up pull-up current

The start-up node was first pulled up by a W=0.42 L=20 PMOS with its gate on PD. With 1.8 V across it that device sits in strong inversion and drew 0.55 uA for as long as the bias ran, which put the block at 3.15 uA at tt.

The pull-up gate now sits on vbn (in series with a PD-gated device). With vbn at VSS it starts the bias as before, and once vbn is up it carries about 80 nA. The block draws 2.7 uA at tt.
