* stand-ins for the power-up bench: an npn13G2 of two resistors and a block with two of them

.subckt npn13G2 c b e s
rce c e 1meg
rbe b e 1meg
.ends npn13G2

.subckt standin supply reference pin vss
xq1 supply reference reference vss npn13G2
xq2 pin vss vss vss npn13G2
.ends standin
