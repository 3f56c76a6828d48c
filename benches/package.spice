* Package bond wire
.subckt package port rfin
* 0.5 nH with Q of 10 at 8 GHz
lbond port mid 0.5n
rbond mid rfin 2.513
.ends package
