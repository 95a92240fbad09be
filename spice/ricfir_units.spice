* ricfir_units.spice: unit count of each tap (stand-in until the generator writes it)
.param units0=2 units1=2 units2=2 units3=4 units4=8 units5=14 units6=19 units7=24 units8=29 units9=31 units10=31 units11=29 units12=24 units13=19 units14=14 units15=8 units16=4 units17=2 units18=2 units19=2 units_total=270
.csparam units0=2 units1=2 units2=2 units3=4 units4=8 units5=14 units6=19 units7=24 units8=29 units9=31 units10=31 units11=29 units12=24 units13=19 units14=14 units15=8 units16=4 units17=2 units18=2 units19=2 units_total=270
