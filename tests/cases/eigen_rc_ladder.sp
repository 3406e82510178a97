* Two-section RC ladder, 1 kohm and 1 nF in each section
Vin in 0 dc 0 ac 1
R1 in mid 1k
C1 mid 0 1n
R2 mid out
+ 1k
C2 out 0 1n
.end
