* Gerbera-Upmix tank coils

.subckt upmix_coil out_p out_n vdd

* Lumped coil, Q 8 at 1.9 GHz
* Not drawn: 7 nH a side with 10.4 ohm in series
lcp vdd cp 7n
rcp cp out_p 10.4
lcn vdd cn 7n
rcn cn out_n 10.4

.ends upmix_coil
