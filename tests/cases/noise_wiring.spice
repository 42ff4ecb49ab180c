* extracted pair in small: 30 fF from ASUMP to VCMI, 2 fF across the summing nodes
.subckt other asump 0
C1 asump 0 100f
.ends other
.subckt stage_pair VSS asump asumn bsump bsumn OUTP OUTN VCMI
C1 asump VCMI 30f
C2 asumn VCMI 2.5e-14
C3 asump asumn 2f
C4 bsump VSS 12f
C5 bsumn VSS 12f
C6 OUTP VSS 200f
C7 OUTN VSS 190f
C8 OUTP OUTN 10f
X1 asump bsump cap_cmim w=5.75u l=5.75u
.ends stage_pair
