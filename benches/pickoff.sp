pickoff testbench

.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
vref vref 0 {vdd}

* stage 1, ratio 4
ib1 vref vc1b 10u
xbd1 vc1b vc1b vc1s 0 sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xbr1 vc1s vc1q 0 rppd w=0.5u l=48u b=0
xbq1 vc1q vc1q 0 0 npn13G2 Nx=1 selft=0
xcwb1 vc1b 0 cparasitic c=50f
iin1p vref g1p dc 47.0u ac 1
xqg1p_0 g1p g1p 0 0 npn13G2 Nx=8 selft=0
xqg1p_1 g1p g1p 0 0 npn13G2 Nx=8 selft=0
xqg1p_2 g1p g1p 0 0 npn13G2 Nx=8 selft=0
xqg1p_3 g1p g1p 0 0 npn13G2 Nx=8 selft=0
xqo1p_0 c1p g1p 0 0 npn13G2 Nx=8 selft=0
xqo1p_1 c1p g1p 0 0 npn13G2 Nx=8 selft=0
xqo1p_2 c1p g1p 0 0 npn13G2 Nx=8 selft=0
xqo1p_3 c1p g1p 0 0 npn13G2 Nx=8 selft=0
vi1p c1p i1p 0
vx1p x1p ld1xp 0
vf1p f1p ld1fp 0
xqx1p_0 ld1xp ld1xp 0 0 npn13G2 Nx=8 selft=0
xqx1p_1 ld1xp ld1xp 0 0 npn13G2 Nx=8 selft=0
xqx1p_2 ld1xp ld1xp 0 0 npn13G2 Nx=8 selft=0
xqx1p_3 ld1xp ld1xp 0 0 npn13G2 Nx=8 selft=0
xqf1p_0 ld1fp ld1fp 0 0 npn13G2 Nx=8 selft=0
xqf1p_1 ld1fp ld1fp 0 0 npn13G2 Nx=8 selft=0
xqf1p_2 ld1fp ld1fp 0 0 npn13G2 Nx=8 selft=0
xqf1p_3 ld1fp ld1fp 0 0 npn13G2 Nx=8 selft=0
xcwi1p i1p 0 cparasitic c=25f
xcwx1p x1p 0 cparasitic c=25f
xcwf1p f1p 0 cparasitic c=25f
iin1n vref g1n dc 47.0u
xqg1n_0 g1n g1n 0 0 npn13G2 Nx=8 selft=0
xqg1n_1 g1n g1n 0 0 npn13G2 Nx=8 selft=0
xqg1n_2 g1n g1n 0 0 npn13G2 Nx=8 selft=0
xqg1n_3 g1n g1n 0 0 npn13G2 Nx=8 selft=0
xqo1n_0 c1n g1n 0 0 npn13G2 Nx=8 selft=0
xqo1n_1 c1n g1n 0 0 npn13G2 Nx=8 selft=0
xqo1n_2 c1n g1n 0 0 npn13G2 Nx=8 selft=0
xqo1n_3 c1n g1n 0 0 npn13G2 Nx=8 selft=0
vi1n c1n i1n 0
vx1n x1n ld1xn 0
vf1n f1n ld1fn 0
xqx1n_0 ld1xn ld1xn 0 0 npn13G2 Nx=8 selft=0
xqx1n_1 ld1xn ld1xn 0 0 npn13G2 Nx=8 selft=0
xqx1n_2 ld1xn ld1xn 0 0 npn13G2 Nx=8 selft=0
xqx1n_3 ld1xn ld1xn 0 0 npn13G2 Nx=8 selft=0
xqf1n_0 ld1fn ld1fn 0 0 npn13G2 Nx=8 selft=0
xqf1n_1 ld1fn ld1fn 0 0 npn13G2 Nx=8 selft=0
xqf1n_2 ld1fn ld1fn 0 0 npn13G2 Nx=8 selft=0
xqf1n_3 ld1fn ld1fn 0 0 npn13G2 Nx=8 selft=0
xcwi1n i1n 0 cparasitic c=25f
xcwx1n x1n 0 cparasitic c=25f
xcwf1n f1n 0 cparasitic c=25f
xpk1 i1p i1n x1p x1n f1p f1n vc1b vdd 0 pickoff ratio=4

* stage 2, ratio 2
ib2 vref vc2b 10u
xbd2 vc2b vc2b vc2s 0 sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xbr2 vc2s vc2q 0 rppd w=0.5u l=48u b=0
xbq2 vc2q vc2q 0 0 npn13G2 Nx=1 selft=0
xcwb2 vc2b 0 cparasitic c=50f
iin2p vref g2p dc 12.0u ac 1
xqg2p_0 g2p g2p 0 0 npn13G2 Nx=8 selft=0
xqg2p_1 g2p g2p 0 0 npn13G2 Nx=8 selft=0
xqg2p_2 g2p g2p 0 0 npn13G2 Nx=8 selft=0
xqg2p_3 g2p g2p 0 0 npn13G2 Nx=8 selft=0
xqo2p_0 c2p g2p 0 0 npn13G2 Nx=8 selft=0
xqo2p_1 c2p g2p 0 0 npn13G2 Nx=8 selft=0
xqo2p_2 c2p g2p 0 0 npn13G2 Nx=8 selft=0
xqo2p_3 c2p g2p 0 0 npn13G2 Nx=8 selft=0
vi2p c2p i2p 0
vx2p x2p ld2xp 0
vf2p f2p ld2fp 0
xqx2p_0 ld2xp ld2xp 0 0 npn13G2 Nx=8 selft=0
xqx2p_1 ld2xp ld2xp 0 0 npn13G2 Nx=8 selft=0
xqx2p_2 ld2xp ld2xp 0 0 npn13G2 Nx=8 selft=0
xqx2p_3 ld2xp ld2xp 0 0 npn13G2 Nx=8 selft=0
xqf2p_0 ld2fp ld2fp 0 0 npn13G2 Nx=8 selft=0
xqf2p_1 ld2fp ld2fp 0 0 npn13G2 Nx=8 selft=0
xqf2p_2 ld2fp ld2fp 0 0 npn13G2 Nx=8 selft=0
xqf2p_3 ld2fp ld2fp 0 0 npn13G2 Nx=8 selft=0
xcwi2p i2p 0 cparasitic c=25f
xcwx2p x2p 0 cparasitic c=25f
xcwf2p f2p 0 cparasitic c=25f
iin2n vref g2n dc 12.0u
xqg2n_0 g2n g2n 0 0 npn13G2 Nx=8 selft=0
xqg2n_1 g2n g2n 0 0 npn13G2 Nx=8 selft=0
xqg2n_2 g2n g2n 0 0 npn13G2 Nx=8 selft=0
xqg2n_3 g2n g2n 0 0 npn13G2 Nx=8 selft=0
xqo2n_0 c2n g2n 0 0 npn13G2 Nx=8 selft=0
xqo2n_1 c2n g2n 0 0 npn13G2 Nx=8 selft=0
xqo2n_2 c2n g2n 0 0 npn13G2 Nx=8 selft=0
xqo2n_3 c2n g2n 0 0 npn13G2 Nx=8 selft=0
vi2n c2n i2n 0
vx2n x2n ld2xn 0
vf2n f2n ld2fn 0
xqx2n_0 ld2xn ld2xn 0 0 npn13G2 Nx=8 selft=0
xqx2n_1 ld2xn ld2xn 0 0 npn13G2 Nx=8 selft=0
xqx2n_2 ld2xn ld2xn 0 0 npn13G2 Nx=8 selft=0
xqx2n_3 ld2xn ld2xn 0 0 npn13G2 Nx=8 selft=0
xqf2n_0 ld2fn ld2fn 0 0 npn13G2 Nx=8 selft=0
xqf2n_1 ld2fn ld2fn 0 0 npn13G2 Nx=8 selft=0
xqf2n_2 ld2fn ld2fn 0 0 npn13G2 Nx=8 selft=0
xqf2n_3 ld2fn ld2fn 0 0 npn13G2 Nx=8 selft=0
xcwi2n i2n 0 cparasitic c=25f
xcwx2n x2n 0 cparasitic c=25f
xcwf2n f2n 0 cparasitic c=25f
xpk2 i2p i2n x2p x2n f2p f2n vc2b vdd 0 pickoff ratio=2

* stage 3, ratio 1
ib3 vref vc3b 10u
xbd3 vc3b vc3b vc3s 0 sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xbr3 vc3s vc3q 0 rppd w=0.5u l=48u b=0
xbq3 vc3q vc3q 0 0 npn13G2 Nx=1 selft=0
xcwb3 vc3b 0 cparasitic c=50f
iin3p vref g3p dc 4.7u ac 1
xqg3p_0 g3p g3p 0 0 npn13G2 Nx=8 selft=0
xqg3p_1 g3p g3p 0 0 npn13G2 Nx=8 selft=0
xqg3p_2 g3p g3p 0 0 npn13G2 Nx=8 selft=0
xqg3p_3 g3p g3p 0 0 npn13G2 Nx=8 selft=0
xqo3p_0 c3p g3p 0 0 npn13G2 Nx=8 selft=0
xqo3p_1 c3p g3p 0 0 npn13G2 Nx=8 selft=0
xqo3p_2 c3p g3p 0 0 npn13G2 Nx=8 selft=0
xqo3p_3 c3p g3p 0 0 npn13G2 Nx=8 selft=0
vi3p c3p i3p 0
vx3p x3p ld3xp 0
vf3p f3p ld3fp 0
xqx3p_0 ld3xp ld3xp 0 0 npn13G2 Nx=8 selft=0
xqx3p_1 ld3xp ld3xp 0 0 npn13G2 Nx=8 selft=0
xqx3p_2 ld3xp ld3xp 0 0 npn13G2 Nx=8 selft=0
xqx3p_3 ld3xp ld3xp 0 0 npn13G2 Nx=8 selft=0
xqf3p_0 ld3fp ld3fp 0 0 npn13G2 Nx=8 selft=0
xqf3p_1 ld3fp ld3fp 0 0 npn13G2 Nx=8 selft=0
xqf3p_2 ld3fp ld3fp 0 0 npn13G2 Nx=8 selft=0
xqf3p_3 ld3fp ld3fp 0 0 npn13G2 Nx=8 selft=0
xcwi3p i3p 0 cparasitic c=25f
xcwx3p x3p 0 cparasitic c=25f
xcwf3p f3p 0 cparasitic c=25f
iin3n vref g3n dc 4.7u
xqg3n_0 g3n g3n 0 0 npn13G2 Nx=8 selft=0
xqg3n_1 g3n g3n 0 0 npn13G2 Nx=8 selft=0
xqg3n_2 g3n g3n 0 0 npn13G2 Nx=8 selft=0
xqg3n_3 g3n g3n 0 0 npn13G2 Nx=8 selft=0
xqo3n_0 c3n g3n 0 0 npn13G2 Nx=8 selft=0
xqo3n_1 c3n g3n 0 0 npn13G2 Nx=8 selft=0
xqo3n_2 c3n g3n 0 0 npn13G2 Nx=8 selft=0
xqo3n_3 c3n g3n 0 0 npn13G2 Nx=8 selft=0
vi3n c3n i3n 0
vx3n x3n ld3xn 0
vf3n f3n ld3fn 0
xqx3n_0 ld3xn ld3xn 0 0 npn13G2 Nx=8 selft=0
xqx3n_1 ld3xn ld3xn 0 0 npn13G2 Nx=8 selft=0
xqx3n_2 ld3xn ld3xn 0 0 npn13G2 Nx=8 selft=0
xqx3n_3 ld3xn ld3xn 0 0 npn13G2 Nx=8 selft=0
xqf3n_0 ld3fn ld3fn 0 0 npn13G2 Nx=8 selft=0
xqf3n_1 ld3fn ld3fn 0 0 npn13G2 Nx=8 selft=0
xqf3n_2 ld3fn ld3fn 0 0 npn13G2 Nx=8 selft=0
xqf3n_3 ld3fn ld3fn 0 0 npn13G2 Nx=8 selft=0
xcwi3n i3n 0 cparasitic c=25f
xcwx3n x3n 0 cparasitic c=25f
xcwf3n f3n 0 cparasitic c=25f
xpk3 i3p i3n x3p x3n f3p f3n vc3b vdd 0 pickoff ratio=1

* stage 4, ratio 1
ib4 vref vc4b 10u
xbd4 vc4b vc4b vc4s 0 sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xbr4 vc4s vc4q 0 rppd w=0.5u l=48u b=0
xbq4 vc4q vc4q 0 0 npn13G2 Nx=1 selft=0
xcwb4 vc4b 0 cparasitic c=50f
iin4p vref g4p dc 3.3u ac 1
xqg4p_0 g4p g4p 0 0 npn13G2 Nx=8 selft=0
xqg4p_1 g4p g4p 0 0 npn13G2 Nx=8 selft=0
xqg4p_2 g4p g4p 0 0 npn13G2 Nx=8 selft=0
xqg4p_3 g4p g4p 0 0 npn13G2 Nx=8 selft=0
xqo4p_0 c4p g4p 0 0 npn13G2 Nx=8 selft=0
xqo4p_1 c4p g4p 0 0 npn13G2 Nx=8 selft=0
xqo4p_2 c4p g4p 0 0 npn13G2 Nx=8 selft=0
xqo4p_3 c4p g4p 0 0 npn13G2 Nx=8 selft=0
vi4p c4p i4p 0
vx4p x4p ld4xp 0
vf4p f4p ld4fp 0
xqx4p_0 ld4xp ld4xp 0 0 npn13G2 Nx=8 selft=0
xqx4p_1 ld4xp ld4xp 0 0 npn13G2 Nx=8 selft=0
xqx4p_2 ld4xp ld4xp 0 0 npn13G2 Nx=8 selft=0
xqx4p_3 ld4xp ld4xp 0 0 npn13G2 Nx=8 selft=0
xqf4p_0 ld4fp ld4fp 0 0 npn13G2 Nx=8 selft=0
xqf4p_1 ld4fp ld4fp 0 0 npn13G2 Nx=8 selft=0
xqf4p_2 ld4fp ld4fp 0 0 npn13G2 Nx=8 selft=0
xqf4p_3 ld4fp ld4fp 0 0 npn13G2 Nx=8 selft=0
xcwi4p i4p 0 cparasitic c=25f
xcwx4p x4p 0 cparasitic c=25f
xcwf4p f4p 0 cparasitic c=25f
iin4n vref g4n dc 3.3u
xqg4n_0 g4n g4n 0 0 npn13G2 Nx=8 selft=0
xqg4n_1 g4n g4n 0 0 npn13G2 Nx=8 selft=0
xqg4n_2 g4n g4n 0 0 npn13G2 Nx=8 selft=0
xqg4n_3 g4n g4n 0 0 npn13G2 Nx=8 selft=0
xqo4n_0 c4n g4n 0 0 npn13G2 Nx=8 selft=0
xqo4n_1 c4n g4n 0 0 npn13G2 Nx=8 selft=0
xqo4n_2 c4n g4n 0 0 npn13G2 Nx=8 selft=0
xqo4n_3 c4n g4n 0 0 npn13G2 Nx=8 selft=0
vi4n c4n i4n 0
vx4n x4n ld4xn 0
vf4n f4n ld4fn 0
xqx4n_0 ld4xn ld4xn 0 0 npn13G2 Nx=8 selft=0
xqx4n_1 ld4xn ld4xn 0 0 npn13G2 Nx=8 selft=0
xqx4n_2 ld4xn ld4xn 0 0 npn13G2 Nx=8 selft=0
xqx4n_3 ld4xn ld4xn 0 0 npn13G2 Nx=8 selft=0
xqf4n_0 ld4fn ld4fn 0 0 npn13G2 Nx=8 selft=0
xqf4n_1 ld4fn ld4fn 0 0 npn13G2 Nx=8 selft=0
xqf4n_2 ld4fn ld4fn 0 0 npn13G2 Nx=8 selft=0
xqf4n_3 ld4fn ld4fn 0 0 npn13G2 Nx=8 selft=0
xcwi4n i4n 0 cparasitic c=25f
xcwx4n x4n 0 cparasitic c=25f
xcwf4n f4n 0 cparasitic c=25f
xpk4 i4p i4n x4p x4n f4p f4n vc4b vdd 0 pickoff ratio=1

* stage 5, ratio 1
ib5 vref vc5b 10u
xbd5 vc5b vc5b vc5s 0 sg13_hv_nmos w=4u l=0.5u ng=1 as=1.36e-12 ad=1.36e-12 ps=8.68e-6 pd=8.68e-6
xbr5 vc5s vc5q 0 rppd w=0.5u l=48u b=0
xbq5 vc5q vc5q 0 0 npn13G2 Nx=1 selft=0
xcwb5 vc5b 0 cparasitic c=50f
iin5p vref g5p dc 2.0u ac 1
xqg5p_0 g5p g5p 0 0 npn13G2 Nx=8 selft=0
xqg5p_1 g5p g5p 0 0 npn13G2 Nx=8 selft=0
xqg5p_2 g5p g5p 0 0 npn13G2 Nx=8 selft=0
xqg5p_3 g5p g5p 0 0 npn13G2 Nx=8 selft=0
xqo5p_0 c5p g5p 0 0 npn13G2 Nx=8 selft=0
xqo5p_1 c5p g5p 0 0 npn13G2 Nx=8 selft=0
xqo5p_2 c5p g5p 0 0 npn13G2 Nx=8 selft=0
xqo5p_3 c5p g5p 0 0 npn13G2 Nx=8 selft=0
vi5p c5p i5p 0
vx5p x5p ld5xp 0
vf5p f5p ld5fp 0
xqx5p_0 ld5xp ld5xp 0 0 npn13G2 Nx=8 selft=0
xqx5p_1 ld5xp ld5xp 0 0 npn13G2 Nx=8 selft=0
xqx5p_2 ld5xp ld5xp 0 0 npn13G2 Nx=8 selft=0
xqx5p_3 ld5xp ld5xp 0 0 npn13G2 Nx=8 selft=0
xqf5p_0 ld5fp ld5fp 0 0 npn13G2 Nx=8 selft=0
xqf5p_1 ld5fp ld5fp 0 0 npn13G2 Nx=8 selft=0
xqf5p_2 ld5fp ld5fp 0 0 npn13G2 Nx=8 selft=0
xqf5p_3 ld5fp ld5fp 0 0 npn13G2 Nx=8 selft=0
xcwi5p i5p 0 cparasitic c=25f
xcwx5p x5p 0 cparasitic c=25f
xcwf5p f5p 0 cparasitic c=25f
iin5n vref g5n dc 2.0u
xqg5n_0 g5n g5n 0 0 npn13G2 Nx=8 selft=0
xqg5n_1 g5n g5n 0 0 npn13G2 Nx=8 selft=0
xqg5n_2 g5n g5n 0 0 npn13G2 Nx=8 selft=0
xqg5n_3 g5n g5n 0 0 npn13G2 Nx=8 selft=0
xqo5n_0 c5n g5n 0 0 npn13G2 Nx=8 selft=0
xqo5n_1 c5n g5n 0 0 npn13G2 Nx=8 selft=0
xqo5n_2 c5n g5n 0 0 npn13G2 Nx=8 selft=0
xqo5n_3 c5n g5n 0 0 npn13G2 Nx=8 selft=0
vi5n c5n i5n 0
vx5n x5n ld5xn 0
vf5n f5n ld5fn 0
xqx5n_0 ld5xn ld5xn 0 0 npn13G2 Nx=8 selft=0
xqx5n_1 ld5xn ld5xn 0 0 npn13G2 Nx=8 selft=0
xqx5n_2 ld5xn ld5xn 0 0 npn13G2 Nx=8 selft=0
xqx5n_3 ld5xn ld5xn 0 0 npn13G2 Nx=8 selft=0
xqf5n_0 ld5fn ld5fn 0 0 npn13G2 Nx=8 selft=0
xqf5n_1 ld5fn ld5fn 0 0 npn13G2 Nx=8 selft=0
xqf5n_2 ld5fn ld5fn 0 0 npn13G2 Nx=8 selft=0
xqf5n_3 ld5fn ld5fn 0 0 npn13G2 Nx=8 selft=0
xcwi5n i5n 0 cparasitic c=25f
xcwx5n x5n 0 cparasitic c=25f
xcwf5n f5n 0 cparasitic c=25f
xpk5 i5p i5n x5p x5n f5p f5n vc5b vdd 0 pickoff ratio=1

.control
save i(vdd) v(xpk1.ap) v(xpk1.vbp) v(xpk2.ap) v(xpk2.vbp) v(xpk3.ap) v(xpk3.vbp) v(xpk4.ap) v(xpk4.vbp) v(xpk5.ap) v(xpk5.vbp) v(g1p) v(g2p) v(g3p) v(g4p) v(g5p) i(vi1p) i(vx1p) i(vf1p) i(vi1n) i(vx1n) i(vf1n) v(xpk1.dp) v(i1p) v(vdd) i(vi2p) i(vx2p) i(vf2p) i(vi2n) i(vx2n) i(vf2n) v(xpk2.dp) v(i2p) v(vdd) i(vi3p) i(vx3p) i(vf3p) i(vi3n) i(vx3n) i(vf3n) v(xpk3.dp) v(i3p) v(vdd) i(vi4p) i(vx4p) i(vf4p) i(vi4n) i(vx4n) i(vf4n) v(xpk4.dp) v(i4p) v(vdd) i(vi5p) i(vx5p) i(vf5p) i(vi5n) i(vx5n) i(vf5n) v(xpk5.dp) v(i5p) v(vdd)
op
let idd_copies_ua = 0
let iq1_ua = -i(vi1p)*1e6
let next1_err_pct = 100*((4)*-i(vx1p)/i(vi1p)-1)
let fb1_err_pct = 100*((4)*-i(vf1p)/i(vi1p)-1)
let halves1_err_pct = 100*(i(vx1n)/i(vx1p)-1)
let vin1_q = v(i1p)
let copies1_ua = 1e6*(i(vx1p)+i(vf1p)+i(vx1n)+i(vf1n))
let idd_copies_ua = idd_copies_ua + copies1_ua
print iq1_ua next1_err_pct fb1_err_pct halves1_err_pct vin1_q copies1_ua
let iq2_ua = -i(vi2p)*1e6
let next2_err_pct = 100*((2)*-i(vx2p)/i(vi2p)-1)
let fb2_err_pct = 100*((2)*-i(vf2p)/i(vi2p)-1)
let halves2_err_pct = 100*(i(vx2n)/i(vx2p)-1)
let vin2_q = v(i2p)
let copies2_ua = 1e6*(i(vx2p)+i(vf2p)+i(vx2n)+i(vf2n))
let idd_copies_ua = idd_copies_ua + copies2_ua
print iq2_ua next2_err_pct fb2_err_pct halves2_err_pct vin2_q copies2_ua
let iq3_ua = -i(vi3p)*1e6
let next3_err_pct = 100*((1)*-i(vx3p)/i(vi3p)-1)
let fb3_err_pct = 100*((1)*-i(vf3p)/i(vi3p)-1)
let halves3_err_pct = 100*(i(vx3n)/i(vx3p)-1)
let vin3_q = v(i3p)
let copies3_ua = 1e6*(i(vx3p)+i(vf3p)+i(vx3n)+i(vf3n))
let idd_copies_ua = idd_copies_ua + copies3_ua
print iq3_ua next3_err_pct fb3_err_pct halves3_err_pct vin3_q copies3_ua
let iq4_ua = -i(vi4p)*1e6
let next4_err_pct = 100*((1)*-i(vx4p)/i(vi4p)-1)
let fb4_err_pct = 100*((1)*-i(vf4p)/i(vi4p)-1)
let halves4_err_pct = 100*(i(vx4n)/i(vx4p)-1)
let vin4_q = v(i4p)
let copies4_ua = 1e6*(i(vx4p)+i(vf4p)+i(vx4n)+i(vf4n))
let idd_copies_ua = idd_copies_ua + copies4_ua
print iq4_ua next4_err_pct fb4_err_pct halves4_err_pct vin4_q copies4_ua
let iq5_ua = -i(vi5p)*1e6
let next5_err_pct = 100*((1)*-i(vx5p)/i(vi5p)-1)
let fb5_err_pct = 100*((1)*-i(vf5p)/i(vi5p)-1)
let halves5_err_pct = 100*(i(vx5n)/i(vx5p)-1)
let vin5_q = v(i5p)
let copies5_ua = 1e6*(i(vx5p)+i(vf5p)+i(vx5n)+i(vf5n))
let idd_copies_ua = idd_copies_ua + copies5_ua
print iq5_ua next5_err_pct fb5_err_pct halves5_err_pct vin5_q copies5_ua
let vbp_drop = v(vdd)-v(xpk5.vbp)
let vsd5_q = v(vdd)-v(xpk5.ap)
let idiodes = (-i(vi1p)-i(vi1n))+(-i(vi2p)-i(vi2n))+(-i(vi3p)-i(vi3n))+(-i(vi4p)-i(vi4n))+(-i(vi5p)-i(vi5n))
let vbp_branches_ua = (-i(vdd)-idiodes)*1e6-idd_copies_ua
print idd_copies_ua vbp_branches_ua vbp_drop vsd5_q

* mirror pole from the phase of the next copy at 4.6 mhz
ac lin 5 1.15Meg 5.75Meg
let tf1 = -i(vx1p)/i(vi1p)
let phase1_46_deg = 180/pi*cph(tf1)[3]
let pole1_mhz = 4.6/tan(-pi/180*phase1_46_deg)
print phase1_46_deg pole1_mhz
let tf2 = -i(vx2p)/i(vi2p)
let phase2_46_deg = 180/pi*cph(tf2)[3]
let pole2_mhz = 4.6/tan(-pi/180*phase2_46_deg)
print phase2_46_deg pole2_mhz
let tf3 = -i(vx3p)/i(vi3p)
let phase3_46_deg = 180/pi*cph(tf3)[3]
let pole3_mhz = 4.6/tan(-pi/180*phase3_46_deg)
print phase3_46_deg pole3_mhz
let tf4 = -i(vx4p)/i(vi4p)
let phase4_46_deg = 180/pi*cph(tf4)[3]
let pole4_mhz = 4.6/tan(-pi/180*phase4_46_deg)
print phase4_46_deg pole4_mhz
let tf5 = -i(vx5p)/i(vi5p)
let phase5_46_deg = 180/pi*cph(tf5)[3]
let pole5_mhz = 4.6/tan(-pi/180*phase5_46_deg)
print phase5_46_deg pole5_mhz

* diode overdrive over the model threshold at the full-scale peaks, 1 mhz then 4.6 mhz
alter iin1p dc = 47.5u
alter iin2p dc = 14.1u
alter iin3p dc = 10.9u
alter iin4p dc = 25.8u
alter iin5p dc = 36.1u
op
let ipk1_1m_ua = -i(vi1p)*1e6
let vsg1_1m = v(vdd)-v(xpk1.dp)
let vsd1_1m = v(vdd)-v(xpk1.ap)
let vin1_1m = v(i1p)
let vcb1_1m = v(i1p)-v(g1p)
let ov1_1m = vsg1_1m - @n.xpk1.xmdp.nsg13_hv_pmos[vth]
print ipk1_1m_ua vsg1_1m vin1_1m ov1_1m vcb1_1m vsd1_1m
let ipk2_1m_ua = -i(vi2p)*1e6
let vsg2_1m = v(vdd)-v(xpk2.dp)
let vsd2_1m = v(vdd)-v(xpk2.ap)
let vin2_1m = v(i2p)
let vcb2_1m = v(i2p)-v(g2p)
let ov2_1m = vsg2_1m - @n.xpk2.xmdp.nsg13_hv_pmos[vth]
print ipk2_1m_ua vsg2_1m vin2_1m ov2_1m vcb2_1m vsd2_1m
let ipk3_1m_ua = -i(vi3p)*1e6
let vsg3_1m = v(vdd)-v(xpk3.dp)
let vsd3_1m = v(vdd)-v(xpk3.ap)
let vin3_1m = v(i3p)
let vcb3_1m = v(i3p)-v(g3p)
let ov3_1m = vsg3_1m - @n.xpk3.xmdp.nsg13_hv_pmos[vth]
print ipk3_1m_ua vsg3_1m vin3_1m ov3_1m vcb3_1m vsd3_1m
let ipk4_1m_ua = -i(vi4p)*1e6
let vsg4_1m = v(vdd)-v(xpk4.dp)
let vsd4_1m = v(vdd)-v(xpk4.ap)
let vin4_1m = v(i4p)
let vcb4_1m = v(i4p)-v(g4p)
let ov4_1m = vsg4_1m - @n.xpk4.xmdp.nsg13_hv_pmos[vth]
print ipk4_1m_ua vsg4_1m vin4_1m ov4_1m vcb4_1m vsd4_1m
let ipk5_1m_ua = -i(vi5p)*1e6
let vsg5_1m = v(vdd)-v(xpk5.dp)
let vsd5_1m = v(vdd)-v(xpk5.ap)
let vin5_1m = v(i5p)
let vcb5_1m = v(i5p)-v(g5p)
let ov5_1m = vsg5_1m - @n.xpk5.xmdp.nsg13_hv_pmos[vth]
print ipk5_1m_ua vsg5_1m vin5_1m ov5_1m vcb5_1m vsd5_1m
alter iin1p dc = 336.1u
alter iin2p dc = 267.1u
alter iin3p dc = 133.4u
alter iin4p dc = 82.5u
alter iin5p dc = 25.6u
op
let ipk1_46m_ua = -i(vi1p)*1e6
let vsg1_46m = v(vdd)-v(xpk1.dp)
let vsd1_46m = v(vdd)-v(xpk1.ap)
let vin1_46m = v(i1p)
let vcb1_46m = v(i1p)-v(g1p)
let ov1_46m = vsg1_46m - @n.xpk1.xmdp.nsg13_hv_pmos[vth]
print ipk1_46m_ua vsg1_46m vin1_46m ov1_46m vcb1_46m vsd1_46m
let ipk2_46m_ua = -i(vi2p)*1e6
let vsg2_46m = v(vdd)-v(xpk2.dp)
let vsd2_46m = v(vdd)-v(xpk2.ap)
let vin2_46m = v(i2p)
let vcb2_46m = v(i2p)-v(g2p)
let ov2_46m = vsg2_46m - @n.xpk2.xmdp.nsg13_hv_pmos[vth]
print ipk2_46m_ua vsg2_46m vin2_46m ov2_46m vcb2_46m vsd2_46m
let ipk3_46m_ua = -i(vi3p)*1e6
let vsg3_46m = v(vdd)-v(xpk3.dp)
let vsd3_46m = v(vdd)-v(xpk3.ap)
let vin3_46m = v(i3p)
let vcb3_46m = v(i3p)-v(g3p)
let ov3_46m = vsg3_46m - @n.xpk3.xmdp.nsg13_hv_pmos[vth]
print ipk3_46m_ua vsg3_46m vin3_46m ov3_46m vcb3_46m vsd3_46m
let ipk4_46m_ua = -i(vi4p)*1e6
let vsg4_46m = v(vdd)-v(xpk4.dp)
let vsd4_46m = v(vdd)-v(xpk4.ap)
let vin4_46m = v(i4p)
let vcb4_46m = v(i4p)-v(g4p)
let ov4_46m = vsg4_46m - @n.xpk4.xmdp.nsg13_hv_pmos[vth]
print ipk4_46m_ua vsg4_46m vin4_46m ov4_46m vcb4_46m vsd4_46m
let ipk5_46m_ua = -i(vi5p)*1e6
let vsg5_46m = v(vdd)-v(xpk5.dp)
let vsd5_46m = v(vdd)-v(xpk5.ap)
let vin5_46m = v(i5p)
let vcb5_46m = v(i5p)-v(g5p)
let ov5_46m = vsg5_46m - @n.xpk5.xmdp.nsg13_hv_pmos[vth]
print ipk5_46m_ua vsg5_46m vin5_46m ov5_46m vcb5_46m vsd5_46m

* copy error against supply at the corner's process and temperature
alter iin1p dc = 47u
alter iin2p dc = 12u
alter iin3p dc = 4.7u
alter iin4p dc = 3.3u
alter iin5p dc = 2u
alter vdd dc = 3.0
op
let next1_err_3v0_pct = 100*((4)*-i(vx1p)/i(vi1p)-1)
let next2_err_3v0_pct = 100*((2)*-i(vx2p)/i(vi2p)-1)
let next3_err_3v0_pct = 100*((1)*-i(vx3p)/i(vi3p)-1)
let next4_err_3v0_pct = 100*((1)*-i(vx4p)/i(vi4p)-1)
let next5_err_3v0_pct = 100*((1)*-i(vx5p)/i(vi5p)-1)
print next1_err_3v0_pct next2_err_3v0_pct next3_err_3v0_pct next4_err_3v0_pct next5_err_3v0_pct
alter vdd dc = 3.6
op
let next1_err_3v6_pct = 100*((4)*-i(vx1p)/i(vi1p)-1)
let next2_err_3v6_pct = 100*((2)*-i(vx2p)/i(vi2p)-1)
let next3_err_3v6_pct = 100*((1)*-i(vx3p)/i(vi3p)-1)
let next4_err_3v6_pct = 100*((1)*-i(vx4p)/i(vi4p)-1)
let next5_err_3v6_pct = 100*((1)*-i(vx5p)/i(vi5p)-1)
print next1_err_3v6_pct next2_err_3v6_pct next3_err_3v6_pct next4_err_3v6_pct next5_err_3v6_pct
.endc
.end
