.subckt lines TP TN OUTP OUTN VCC
* VCO LINE
* 70 pH differential, 35 pH and 0.565 ohm a side for Q 15 at 38.5 GHz
lvco_p VCC vco_p 35p
rvco_p vco_p TP 0.565
lvco_n VCC vco_n 35p
rvco_n vco_n TN 0.565

* BUFFER LINE
* 80 pH differential, 40 pH and 0.645 ohm a side for Q 15 at 38.5 GHz
lbuf_p VCC buf_p 40p
rbuf_p buf_p OUTP 0.645
lbuf_n VCC buf_n 40p
rbuf_n buf_n OUTN 0.645
.ends lines
