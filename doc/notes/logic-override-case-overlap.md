# Logic bench: the case "band override above the target" no longer set an unreachable target

The case overrides band 7 at N = 12 on the tt -40 °C table and expects no lock. On the tables of the sliced ring at the former leg current, band 7 spanned 595 to 910 MHz between 0.3·VDD and 0.7·VDD, and adjacent bands overlapped by 74 to 82 %, so 600 MHz lay inside band 7 and the case reported lock at 4.22 µs (logic bench in the CI run of 45c753d, model). The case was kept as a listed miss with that cause, and cases whose targets lie beyond their band on every table were added (band 0 at N = 12 and band 7 at N = 8).

On the tables of the extracted ring (ec8874a) band 7 spans 690 to 889 MHz on the tt -40 °C table, so 600 MHz lies 13 % below it. With the overridden band's edge check and the pump's compliance in the plant, the case passes (`make logic` on 93e5c38, no lock, oor set). With the former logic and plant on the same tables it still reported lock, at 4.84 µs, with vctrl below the window. The case stays a listed miss with its cause, which the bench takes from the tables, and the bench prints it as a listed miss that passed.

Band 7 at N = 8 does not lie beyond its band on every table. On the ss -40 °C table band 7 spans 349 to 514 MHz and holds 400 MHz, so there the two band 7 cases expect lock on band 7, and both lock (vctrl 0.424·VDD). Band 0 at N = 12 lies beyond band 0 on all four tables, whose band 0 tops at 0.7·VDD are 385, 484, 263 and 325 MHz (tt and ss at -40 and 125 °C).
