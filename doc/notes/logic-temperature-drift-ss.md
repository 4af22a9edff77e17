# Logic bench: lock lost at ss, N = 11 and 12, when a band searched at -40 °C runs at 125 °C

The logic bench searches on the band table of one temperature end and then ramps the plant's ring, over 1000 reference cycles (20 µs), to the table of the other end, with lock expected to hold and vctrl to stay inside 0.3·VDD to 0.7·VDD. On the ss tables (1.14 V, wcs passives) from -40 °C to 125 °C the loop at N = 11 ran vctrl past 0.7·VDD (0.715·VDD) and lost lock at cycle 1951, and the loop at N = 12 lost lock at cycle 1880. Every other direction, process and N held lock (tt from 0.304 to 0.553·VDD).

The logic is not the cause. At a fixed band and vctrl the ss tables fall by 14 to 19 % from -40 to 125 °C at 0.7·VDD and by 6 to 18 % at VDD/2 (band 4 at 0.7·VDD gives 801 MHz cold and 651 MHz hot), so the band that is nearest the target at -40 °C cannot reach 550 or 600 MHz inside the window at 125 °C. This is the ring's temperature drift, which the ring's redesign addresses. The cases stay in the bench as listed misses, and the tables are generated again from the new ring.
