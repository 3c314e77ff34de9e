* package between the board supply and Altank's vdd pin: bond wire and lead
.subckt altank_package board pin
lpackage board lead 1n
rpackage lead pin 0.2
.ends altank_package
