* Samrix common-source inductor, lumped, Q 8 at 2.44 GHz
.subckt samrix_ind p n
L1 p mid 10n
* loss of the inductor itself, r = 2 pi 2.44 GHz L / 8
R1 mid n 19.16
.ends samrix_ind
