* INPUT, 100 OHM A SIDE
* The source floats and two equal resistors hold its midpoint, so the drive is balanced.
vin source_p source_n dc 0 ac 1
rin_cm_p source_p input_cm 1k
rin_cm_n source_n input_cm 1k
vin_cm input_cm 0 0.9
rin_p source_p inp 100
rin_n source_n inn 100
