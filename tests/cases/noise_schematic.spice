* schematic pair: no wiring capacitors
.subckt stage_pair VSS asump asumn OUTP OUTN
X1 asump OUTP cap_cmim w=5.75u l=5.75u
.ends stage_pair
