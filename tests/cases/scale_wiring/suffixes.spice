* suffixes, hand-written in the form of a Magic extraction
.subckt suffixes a b
rw0 a b 3MEG
rw1 a b 2K
rw2 a b 10m
rw3 a b 1g
rw4 a b 2t
Rw5 a b .5
cw0 a b 1.5F
cw1 a b 4u
cw2 a b 5n
Cw3 a b 6P
Cw4 a b 7E-15
.ends suffixes
