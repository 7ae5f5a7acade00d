* ------------------------------------------------------------------ *
* sample_read_holds.spice  settled-level holds of the array          *
* ------------------------------------------------------------------ *
* Written by benches/sample_read_generate.py; edit the generator, not this file.

* ---------------------------------------------------------- row controls
* v(hold<r>) siemens, 1e-06 S through the operating point and released
* 15 ns before READ rises for row r, so that every X is free before
* its own row supply rises and takes its power-up kick as in the product.
ihold0 0 hold0 pwl(0 1e-06 75.00n 1e-06 75.10n 0)
rhold0 hold0 0 1
ihold1 0 hold1 pwl(0 1e-06 115.00n 1e-06 115.10n 0)
rhold1 hold1 0 1
ihold2 0 hold2 pwl(0 1e-06 155.00n 1e-06 155.10n 0)
rhold2 hold2 0 1
ihold3 0 hold3 pwl(0 1e-06 195.00n 1e-06 195.10n 0)
rhold3 hold3 0 1
ihold4 0 hold4 pwl(0 1e-06 235.00n 1e-06 235.10n 0)
rhold4 hold4 0 1
ihold5 0 hold5 pwl(0 1e-06 275.00n 1e-06 275.10n 0)
rhold5 hold5 0 1
ihold6 0 hold6 pwl(0 1e-06 315.00n 1e-06 315.10n 0)
rhold6 hold6 0 1
ihold7 0 hold7 pwl(0 1e-06 355.00n 1e-06 355.10n 0)
rhold7 hold7 0 1
ihold8 0 hold8 pwl(0 1e-06 395.00n 1e-06 395.10n 0)
rhold8 hold8 0 1
ihold9 0 hold9 pwl(0 1e-06 435.00n 1e-06 435.10n 0)
rhold9 hold9 0 1
ihold10 0 hold10 pwl(0 1e-06 475.00n 1e-06 475.10n 0)
rhold10 hold10 0 1
ihold11 0 hold11 pwl(0 1e-06 515.00n 1e-06 515.10n 0)
rhold11 hold11 0 1
ihold12 0 hold12 pwl(0 1e-06 555.00n 1e-06 555.10n 0)
rhold12 hold12 0 1
ihold13 0 hold13 pwl(0 1e-06 595.00n 1e-06 595.10n 0)
rhold13 hold13 0 1
ihold14 0 hold14 pwl(0 1e-06 635.00n 1e-06 635.10n 0)
rhold14 hold14 0 1
ihold15 0 hold15 pwl(0 1e-06 675.00n 1e-06 675.10n 0)
rhold15 hold15 0 1

* ---------------------------------------------------------- holds
* Each X of the array is held to the parameter target_<c>_<r>, its
* settled level against VSS, which the point's targets file defines.
bh0_0 0 xarr.xcol0.xcell0.x i = v(hold0) * ({target_0_0} - v(xarr.xcol0.xcell0.x))
bh0_1 0 xarr.xcol0.xcell1.x i = v(hold1) * ({target_0_1} - v(xarr.xcol0.xcell1.x))
bh0_2 0 xarr.xcol0.xcell2.x i = v(hold2) * ({target_0_2} - v(xarr.xcol0.xcell2.x))
bh0_3 0 xarr.xcol0.xcell3.x i = v(hold3) * ({target_0_3} - v(xarr.xcol0.xcell3.x))
bh0_4 0 xarr.xcol0.xcell4.x i = v(hold4) * ({target_0_4} - v(xarr.xcol0.xcell4.x))
bh0_5 0 xarr.xcol0.xcell5.x i = v(hold5) * ({target_0_5} - v(xarr.xcol0.xcell5.x))
bh0_6 0 xarr.xcol0.xcell6.x i = v(hold6) * ({target_0_6} - v(xarr.xcol0.xcell6.x))
bh0_7 0 xarr.xcol0.xcell7.x i = v(hold7) * ({target_0_7} - v(xarr.xcol0.xcell7.x))
bh0_8 0 xarr.xcol0.xcell8.x i = v(hold8) * ({target_0_8} - v(xarr.xcol0.xcell8.x))
bh0_9 0 xarr.xcol0.xcell9.x i = v(hold9) * ({target_0_9} - v(xarr.xcol0.xcell9.x))
bh0_10 0 xarr.xcol0.xcell10.x i = v(hold10) * ({target_0_10} - v(xarr.xcol0.xcell10.x))
bh0_11 0 xarr.xcol0.xcell11.x i = v(hold11) * ({target_0_11} - v(xarr.xcol0.xcell11.x))
bh0_12 0 xarr.xcol0.xcell12.x i = v(hold12) * ({target_0_12} - v(xarr.xcol0.xcell12.x))
bh0_13 0 xarr.xcol0.xcell13.x i = v(hold13) * ({target_0_13} - v(xarr.xcol0.xcell13.x))
bh0_14 0 xarr.xcol0.xcell14.x i = v(hold14) * ({target_0_14} - v(xarr.xcol0.xcell14.x))
bh0_15 0 xarr.xcol0.xcell15.x i = v(hold15) * ({target_0_15} - v(xarr.xcol0.xcell15.x))
bh1_0 0 xarr.xcol1.xcell0.x i = v(hold0) * ({target_1_0} - v(xarr.xcol1.xcell0.x))
bh1_1 0 xarr.xcol1.xcell1.x i = v(hold1) * ({target_1_1} - v(xarr.xcol1.xcell1.x))
bh1_2 0 xarr.xcol1.xcell2.x i = v(hold2) * ({target_1_2} - v(xarr.xcol1.xcell2.x))
bh1_3 0 xarr.xcol1.xcell3.x i = v(hold3) * ({target_1_3} - v(xarr.xcol1.xcell3.x))
bh1_4 0 xarr.xcol1.xcell4.x i = v(hold4) * ({target_1_4} - v(xarr.xcol1.xcell4.x))
bh1_5 0 xarr.xcol1.xcell5.x i = v(hold5) * ({target_1_5} - v(xarr.xcol1.xcell5.x))
bh1_6 0 xarr.xcol1.xcell6.x i = v(hold6) * ({target_1_6} - v(xarr.xcol1.xcell6.x))
bh1_7 0 xarr.xcol1.xcell7.x i = v(hold7) * ({target_1_7} - v(xarr.xcol1.xcell7.x))
bh1_8 0 xarr.xcol1.xcell8.x i = v(hold8) * ({target_1_8} - v(xarr.xcol1.xcell8.x))
bh1_9 0 xarr.xcol1.xcell9.x i = v(hold9) * ({target_1_9} - v(xarr.xcol1.xcell9.x))
bh1_10 0 xarr.xcol1.xcell10.x i = v(hold10) * ({target_1_10} - v(xarr.xcol1.xcell10.x))
bh1_11 0 xarr.xcol1.xcell11.x i = v(hold11) * ({target_1_11} - v(xarr.xcol1.xcell11.x))
bh1_12 0 xarr.xcol1.xcell12.x i = v(hold12) * ({target_1_12} - v(xarr.xcol1.xcell12.x))
bh1_13 0 xarr.xcol1.xcell13.x i = v(hold13) * ({target_1_13} - v(xarr.xcol1.xcell13.x))
bh1_14 0 xarr.xcol1.xcell14.x i = v(hold14) * ({target_1_14} - v(xarr.xcol1.xcell14.x))
bh1_15 0 xarr.xcol1.xcell15.x i = v(hold15) * ({target_1_15} - v(xarr.xcol1.xcell15.x))
bh2_0 0 xarr.xcol2.xcell0.x i = v(hold0) * ({target_2_0} - v(xarr.xcol2.xcell0.x))
bh2_1 0 xarr.xcol2.xcell1.x i = v(hold1) * ({target_2_1} - v(xarr.xcol2.xcell1.x))
bh2_2 0 xarr.xcol2.xcell2.x i = v(hold2) * ({target_2_2} - v(xarr.xcol2.xcell2.x))
bh2_3 0 xarr.xcol2.xcell3.x i = v(hold3) * ({target_2_3} - v(xarr.xcol2.xcell3.x))
bh2_4 0 xarr.xcol2.xcell4.x i = v(hold4) * ({target_2_4} - v(xarr.xcol2.xcell4.x))
bh2_5 0 xarr.xcol2.xcell5.x i = v(hold5) * ({target_2_5} - v(xarr.xcol2.xcell5.x))
bh2_6 0 xarr.xcol2.xcell6.x i = v(hold6) * ({target_2_6} - v(xarr.xcol2.xcell6.x))
bh2_7 0 xarr.xcol2.xcell7.x i = v(hold7) * ({target_2_7} - v(xarr.xcol2.xcell7.x))
bh2_8 0 xarr.xcol2.xcell8.x i = v(hold8) * ({target_2_8} - v(xarr.xcol2.xcell8.x))
bh2_9 0 xarr.xcol2.xcell9.x i = v(hold9) * ({target_2_9} - v(xarr.xcol2.xcell9.x))
bh2_10 0 xarr.xcol2.xcell10.x i = v(hold10) * ({target_2_10} - v(xarr.xcol2.xcell10.x))
bh2_11 0 xarr.xcol2.xcell11.x i = v(hold11) * ({target_2_11} - v(xarr.xcol2.xcell11.x))
bh2_12 0 xarr.xcol2.xcell12.x i = v(hold12) * ({target_2_12} - v(xarr.xcol2.xcell12.x))
bh2_13 0 xarr.xcol2.xcell13.x i = v(hold13) * ({target_2_13} - v(xarr.xcol2.xcell13.x))
bh2_14 0 xarr.xcol2.xcell14.x i = v(hold14) * ({target_2_14} - v(xarr.xcol2.xcell14.x))
bh2_15 0 xarr.xcol2.xcell15.x i = v(hold15) * ({target_2_15} - v(xarr.xcol2.xcell15.x))
bh3_0 0 xarr.xcol3.xcell0.x i = v(hold0) * ({target_3_0} - v(xarr.xcol3.xcell0.x))
bh3_1 0 xarr.xcol3.xcell1.x i = v(hold1) * ({target_3_1} - v(xarr.xcol3.xcell1.x))
bh3_2 0 xarr.xcol3.xcell2.x i = v(hold2) * ({target_3_2} - v(xarr.xcol3.xcell2.x))
bh3_3 0 xarr.xcol3.xcell3.x i = v(hold3) * ({target_3_3} - v(xarr.xcol3.xcell3.x))
bh3_4 0 xarr.xcol3.xcell4.x i = v(hold4) * ({target_3_4} - v(xarr.xcol3.xcell4.x))
bh3_5 0 xarr.xcol3.xcell5.x i = v(hold5) * ({target_3_5} - v(xarr.xcol3.xcell5.x))
bh3_6 0 xarr.xcol3.xcell6.x i = v(hold6) * ({target_3_6} - v(xarr.xcol3.xcell6.x))
bh3_7 0 xarr.xcol3.xcell7.x i = v(hold7) * ({target_3_7} - v(xarr.xcol3.xcell7.x))
bh3_8 0 xarr.xcol3.xcell8.x i = v(hold8) * ({target_3_8} - v(xarr.xcol3.xcell8.x))
bh3_9 0 xarr.xcol3.xcell9.x i = v(hold9) * ({target_3_9} - v(xarr.xcol3.xcell9.x))
bh3_10 0 xarr.xcol3.xcell10.x i = v(hold10) * ({target_3_10} - v(xarr.xcol3.xcell10.x))
bh3_11 0 xarr.xcol3.xcell11.x i = v(hold11) * ({target_3_11} - v(xarr.xcol3.xcell11.x))
bh3_12 0 xarr.xcol3.xcell12.x i = v(hold12) * ({target_3_12} - v(xarr.xcol3.xcell12.x))
bh3_13 0 xarr.xcol3.xcell13.x i = v(hold13) * ({target_3_13} - v(xarr.xcol3.xcell13.x))
bh3_14 0 xarr.xcol3.xcell14.x i = v(hold14) * ({target_3_14} - v(xarr.xcol3.xcell14.x))
bh3_15 0 xarr.xcol3.xcell15.x i = v(hold15) * ({target_3_15} - v(xarr.xcol3.xcell15.x))
bh4_0 0 xarr.xcol4.xcell0.x i = v(hold0) * ({target_4_0} - v(xarr.xcol4.xcell0.x))
bh4_1 0 xarr.xcol4.xcell1.x i = v(hold1) * ({target_4_1} - v(xarr.xcol4.xcell1.x))
bh4_2 0 xarr.xcol4.xcell2.x i = v(hold2) * ({target_4_2} - v(xarr.xcol4.xcell2.x))
bh4_3 0 xarr.xcol4.xcell3.x i = v(hold3) * ({target_4_3} - v(xarr.xcol4.xcell3.x))
bh4_4 0 xarr.xcol4.xcell4.x i = v(hold4) * ({target_4_4} - v(xarr.xcol4.xcell4.x))
bh4_5 0 xarr.xcol4.xcell5.x i = v(hold5) * ({target_4_5} - v(xarr.xcol4.xcell5.x))
bh4_6 0 xarr.xcol4.xcell6.x i = v(hold6) * ({target_4_6} - v(xarr.xcol4.xcell6.x))
bh4_7 0 xarr.xcol4.xcell7.x i = v(hold7) * ({target_4_7} - v(xarr.xcol4.xcell7.x))
bh4_8 0 xarr.xcol4.xcell8.x i = v(hold8) * ({target_4_8} - v(xarr.xcol4.xcell8.x))
bh4_9 0 xarr.xcol4.xcell9.x i = v(hold9) * ({target_4_9} - v(xarr.xcol4.xcell9.x))
bh4_10 0 xarr.xcol4.xcell10.x i = v(hold10) * ({target_4_10} - v(xarr.xcol4.xcell10.x))
bh4_11 0 xarr.xcol4.xcell11.x i = v(hold11) * ({target_4_11} - v(xarr.xcol4.xcell11.x))
bh4_12 0 xarr.xcol4.xcell12.x i = v(hold12) * ({target_4_12} - v(xarr.xcol4.xcell12.x))
bh4_13 0 xarr.xcol4.xcell13.x i = v(hold13) * ({target_4_13} - v(xarr.xcol4.xcell13.x))
bh4_14 0 xarr.xcol4.xcell14.x i = v(hold14) * ({target_4_14} - v(xarr.xcol4.xcell14.x))
bh4_15 0 xarr.xcol4.xcell15.x i = v(hold15) * ({target_4_15} - v(xarr.xcol4.xcell15.x))
bh5_0 0 xarr.xcol5.xcell0.x i = v(hold0) * ({target_5_0} - v(xarr.xcol5.xcell0.x))
bh5_1 0 xarr.xcol5.xcell1.x i = v(hold1) * ({target_5_1} - v(xarr.xcol5.xcell1.x))
bh5_2 0 xarr.xcol5.xcell2.x i = v(hold2) * ({target_5_2} - v(xarr.xcol5.xcell2.x))
bh5_3 0 xarr.xcol5.xcell3.x i = v(hold3) * ({target_5_3} - v(xarr.xcol5.xcell3.x))
bh5_4 0 xarr.xcol5.xcell4.x i = v(hold4) * ({target_5_4} - v(xarr.xcol5.xcell4.x))
bh5_5 0 xarr.xcol5.xcell5.x i = v(hold5) * ({target_5_5} - v(xarr.xcol5.xcell5.x))
bh5_6 0 xarr.xcol5.xcell6.x i = v(hold6) * ({target_5_6} - v(xarr.xcol5.xcell6.x))
bh5_7 0 xarr.xcol5.xcell7.x i = v(hold7) * ({target_5_7} - v(xarr.xcol5.xcell7.x))
bh5_8 0 xarr.xcol5.xcell8.x i = v(hold8) * ({target_5_8} - v(xarr.xcol5.xcell8.x))
bh5_9 0 xarr.xcol5.xcell9.x i = v(hold9) * ({target_5_9} - v(xarr.xcol5.xcell9.x))
bh5_10 0 xarr.xcol5.xcell10.x i = v(hold10) * ({target_5_10} - v(xarr.xcol5.xcell10.x))
bh5_11 0 xarr.xcol5.xcell11.x i = v(hold11) * ({target_5_11} - v(xarr.xcol5.xcell11.x))
bh5_12 0 xarr.xcol5.xcell12.x i = v(hold12) * ({target_5_12} - v(xarr.xcol5.xcell12.x))
bh5_13 0 xarr.xcol5.xcell13.x i = v(hold13) * ({target_5_13} - v(xarr.xcol5.xcell13.x))
bh5_14 0 xarr.xcol5.xcell14.x i = v(hold14) * ({target_5_14} - v(xarr.xcol5.xcell14.x))
bh5_15 0 xarr.xcol5.xcell15.x i = v(hold15) * ({target_5_15} - v(xarr.xcol5.xcell15.x))
bh6_0 0 xarr.xcol6.xcell0.x i = v(hold0) * ({target_6_0} - v(xarr.xcol6.xcell0.x))
bh6_1 0 xarr.xcol6.xcell1.x i = v(hold1) * ({target_6_1} - v(xarr.xcol6.xcell1.x))
bh6_2 0 xarr.xcol6.xcell2.x i = v(hold2) * ({target_6_2} - v(xarr.xcol6.xcell2.x))
bh6_3 0 xarr.xcol6.xcell3.x i = v(hold3) * ({target_6_3} - v(xarr.xcol6.xcell3.x))
bh6_4 0 xarr.xcol6.xcell4.x i = v(hold4) * ({target_6_4} - v(xarr.xcol6.xcell4.x))
bh6_5 0 xarr.xcol6.xcell5.x i = v(hold5) * ({target_6_5} - v(xarr.xcol6.xcell5.x))
bh6_6 0 xarr.xcol6.xcell6.x i = v(hold6) * ({target_6_6} - v(xarr.xcol6.xcell6.x))
bh6_7 0 xarr.xcol6.xcell7.x i = v(hold7) * ({target_6_7} - v(xarr.xcol6.xcell7.x))
bh6_8 0 xarr.xcol6.xcell8.x i = v(hold8) * ({target_6_8} - v(xarr.xcol6.xcell8.x))
bh6_9 0 xarr.xcol6.xcell9.x i = v(hold9) * ({target_6_9} - v(xarr.xcol6.xcell9.x))
bh6_10 0 xarr.xcol6.xcell10.x i = v(hold10) * ({target_6_10} - v(xarr.xcol6.xcell10.x))
bh6_11 0 xarr.xcol6.xcell11.x i = v(hold11) * ({target_6_11} - v(xarr.xcol6.xcell11.x))
bh6_12 0 xarr.xcol6.xcell12.x i = v(hold12) * ({target_6_12} - v(xarr.xcol6.xcell12.x))
bh6_13 0 xarr.xcol6.xcell13.x i = v(hold13) * ({target_6_13} - v(xarr.xcol6.xcell13.x))
bh6_14 0 xarr.xcol6.xcell14.x i = v(hold14) * ({target_6_14} - v(xarr.xcol6.xcell14.x))
bh6_15 0 xarr.xcol6.xcell15.x i = v(hold15) * ({target_6_15} - v(xarr.xcol6.xcell15.x))
bh7_0 0 xarr.xcol7.xcell0.x i = v(hold0) * ({target_7_0} - v(xarr.xcol7.xcell0.x))
bh7_1 0 xarr.xcol7.xcell1.x i = v(hold1) * ({target_7_1} - v(xarr.xcol7.xcell1.x))
bh7_2 0 xarr.xcol7.xcell2.x i = v(hold2) * ({target_7_2} - v(xarr.xcol7.xcell2.x))
bh7_3 0 xarr.xcol7.xcell3.x i = v(hold3) * ({target_7_3} - v(xarr.xcol7.xcell3.x))
bh7_4 0 xarr.xcol7.xcell4.x i = v(hold4) * ({target_7_4} - v(xarr.xcol7.xcell4.x))
bh7_5 0 xarr.xcol7.xcell5.x i = v(hold5) * ({target_7_5} - v(xarr.xcol7.xcell5.x))
bh7_6 0 xarr.xcol7.xcell6.x i = v(hold6) * ({target_7_6} - v(xarr.xcol7.xcell6.x))
bh7_7 0 xarr.xcol7.xcell7.x i = v(hold7) * ({target_7_7} - v(xarr.xcol7.xcell7.x))
bh7_8 0 xarr.xcol7.xcell8.x i = v(hold8) * ({target_7_8} - v(xarr.xcol7.xcell8.x))
bh7_9 0 xarr.xcol7.xcell9.x i = v(hold9) * ({target_7_9} - v(xarr.xcol7.xcell9.x))
bh7_10 0 xarr.xcol7.xcell10.x i = v(hold10) * ({target_7_10} - v(xarr.xcol7.xcell10.x))
bh7_11 0 xarr.xcol7.xcell11.x i = v(hold11) * ({target_7_11} - v(xarr.xcol7.xcell11.x))
bh7_12 0 xarr.xcol7.xcell12.x i = v(hold12) * ({target_7_12} - v(xarr.xcol7.xcell12.x))
bh7_13 0 xarr.xcol7.xcell13.x i = v(hold13) * ({target_7_13} - v(xarr.xcol7.xcell13.x))
bh7_14 0 xarr.xcol7.xcell14.x i = v(hold14) * ({target_7_14} - v(xarr.xcol7.xcell14.x))
bh7_15 0 xarr.xcol7.xcell15.x i = v(hold15) * ({target_7_15} - v(xarr.xcol7.xcell15.x))
bh8_0 0 xarr.xcol8.xcell0.x i = v(hold0) * ({target_8_0} - v(xarr.xcol8.xcell0.x))
bh8_1 0 xarr.xcol8.xcell1.x i = v(hold1) * ({target_8_1} - v(xarr.xcol8.xcell1.x))
bh8_2 0 xarr.xcol8.xcell2.x i = v(hold2) * ({target_8_2} - v(xarr.xcol8.xcell2.x))
bh8_3 0 xarr.xcol8.xcell3.x i = v(hold3) * ({target_8_3} - v(xarr.xcol8.xcell3.x))
bh8_4 0 xarr.xcol8.xcell4.x i = v(hold4) * ({target_8_4} - v(xarr.xcol8.xcell4.x))
bh8_5 0 xarr.xcol8.xcell5.x i = v(hold5) * ({target_8_5} - v(xarr.xcol8.xcell5.x))
bh8_6 0 xarr.xcol8.xcell6.x i = v(hold6) * ({target_8_6} - v(xarr.xcol8.xcell6.x))
bh8_7 0 xarr.xcol8.xcell7.x i = v(hold7) * ({target_8_7} - v(xarr.xcol8.xcell7.x))
bh8_8 0 xarr.xcol8.xcell8.x i = v(hold8) * ({target_8_8} - v(xarr.xcol8.xcell8.x))
bh8_9 0 xarr.xcol8.xcell9.x i = v(hold9) * ({target_8_9} - v(xarr.xcol8.xcell9.x))
bh8_10 0 xarr.xcol8.xcell10.x i = v(hold10) * ({target_8_10} - v(xarr.xcol8.xcell10.x))
bh8_11 0 xarr.xcol8.xcell11.x i = v(hold11) * ({target_8_11} - v(xarr.xcol8.xcell11.x))
bh8_12 0 xarr.xcol8.xcell12.x i = v(hold12) * ({target_8_12} - v(xarr.xcol8.xcell12.x))
bh8_13 0 xarr.xcol8.xcell13.x i = v(hold13) * ({target_8_13} - v(xarr.xcol8.xcell13.x))
bh8_14 0 xarr.xcol8.xcell14.x i = v(hold14) * ({target_8_14} - v(xarr.xcol8.xcell14.x))
bh8_15 0 xarr.xcol8.xcell15.x i = v(hold15) * ({target_8_15} - v(xarr.xcol8.xcell15.x))
bh9_0 0 xarr.xcol9.xcell0.x i = v(hold0) * ({target_9_0} - v(xarr.xcol9.xcell0.x))
bh9_1 0 xarr.xcol9.xcell1.x i = v(hold1) * ({target_9_1} - v(xarr.xcol9.xcell1.x))
bh9_2 0 xarr.xcol9.xcell2.x i = v(hold2) * ({target_9_2} - v(xarr.xcol9.xcell2.x))
bh9_3 0 xarr.xcol9.xcell3.x i = v(hold3) * ({target_9_3} - v(xarr.xcol9.xcell3.x))
bh9_4 0 xarr.xcol9.xcell4.x i = v(hold4) * ({target_9_4} - v(xarr.xcol9.xcell4.x))
bh9_5 0 xarr.xcol9.xcell5.x i = v(hold5) * ({target_9_5} - v(xarr.xcol9.xcell5.x))
bh9_6 0 xarr.xcol9.xcell6.x i = v(hold6) * ({target_9_6} - v(xarr.xcol9.xcell6.x))
bh9_7 0 xarr.xcol9.xcell7.x i = v(hold7) * ({target_9_7} - v(xarr.xcol9.xcell7.x))
bh9_8 0 xarr.xcol9.xcell8.x i = v(hold8) * ({target_9_8} - v(xarr.xcol9.xcell8.x))
bh9_9 0 xarr.xcol9.xcell9.x i = v(hold9) * ({target_9_9} - v(xarr.xcol9.xcell9.x))
bh9_10 0 xarr.xcol9.xcell10.x i = v(hold10) * ({target_9_10} - v(xarr.xcol9.xcell10.x))
bh9_11 0 xarr.xcol9.xcell11.x i = v(hold11) * ({target_9_11} - v(xarr.xcol9.xcell11.x))
bh9_12 0 xarr.xcol9.xcell12.x i = v(hold12) * ({target_9_12} - v(xarr.xcol9.xcell12.x))
bh9_13 0 xarr.xcol9.xcell13.x i = v(hold13) * ({target_9_13} - v(xarr.xcol9.xcell13.x))
bh9_14 0 xarr.xcol9.xcell14.x i = v(hold14) * ({target_9_14} - v(xarr.xcol9.xcell14.x))
bh9_15 0 xarr.xcol9.xcell15.x i = v(hold15) * ({target_9_15} - v(xarr.xcol9.xcell15.x))
bh10_0 0 xarr.xcol10.xcell0.x i = v(hold0) * ({target_10_0} - v(xarr.xcol10.xcell0.x))
bh10_1 0 xarr.xcol10.xcell1.x i = v(hold1) * ({target_10_1} - v(xarr.xcol10.xcell1.x))
bh10_2 0 xarr.xcol10.xcell2.x i = v(hold2) * ({target_10_2} - v(xarr.xcol10.xcell2.x))
bh10_3 0 xarr.xcol10.xcell3.x i = v(hold3) * ({target_10_3} - v(xarr.xcol10.xcell3.x))
bh10_4 0 xarr.xcol10.xcell4.x i = v(hold4) * ({target_10_4} - v(xarr.xcol10.xcell4.x))
bh10_5 0 xarr.xcol10.xcell5.x i = v(hold5) * ({target_10_5} - v(xarr.xcol10.xcell5.x))
bh10_6 0 xarr.xcol10.xcell6.x i = v(hold6) * ({target_10_6} - v(xarr.xcol10.xcell6.x))
bh10_7 0 xarr.xcol10.xcell7.x i = v(hold7) * ({target_10_7} - v(xarr.xcol10.xcell7.x))
bh10_8 0 xarr.xcol10.xcell8.x i = v(hold8) * ({target_10_8} - v(xarr.xcol10.xcell8.x))
bh10_9 0 xarr.xcol10.xcell9.x i = v(hold9) * ({target_10_9} - v(xarr.xcol10.xcell9.x))
bh10_10 0 xarr.xcol10.xcell10.x i = v(hold10) * ({target_10_10} - v(xarr.xcol10.xcell10.x))
bh10_11 0 xarr.xcol10.xcell11.x i = v(hold11) * ({target_10_11} - v(xarr.xcol10.xcell11.x))
bh10_12 0 xarr.xcol10.xcell12.x i = v(hold12) * ({target_10_12} - v(xarr.xcol10.xcell12.x))
bh10_13 0 xarr.xcol10.xcell13.x i = v(hold13) * ({target_10_13} - v(xarr.xcol10.xcell13.x))
bh10_14 0 xarr.xcol10.xcell14.x i = v(hold14) * ({target_10_14} - v(xarr.xcol10.xcell14.x))
bh10_15 0 xarr.xcol10.xcell15.x i = v(hold15) * ({target_10_15} - v(xarr.xcol10.xcell15.x))
bh11_0 0 xarr.xcol11.xcell0.x i = v(hold0) * ({target_11_0} - v(xarr.xcol11.xcell0.x))
bh11_1 0 xarr.xcol11.xcell1.x i = v(hold1) * ({target_11_1} - v(xarr.xcol11.xcell1.x))
bh11_2 0 xarr.xcol11.xcell2.x i = v(hold2) * ({target_11_2} - v(xarr.xcol11.xcell2.x))
bh11_3 0 xarr.xcol11.xcell3.x i = v(hold3) * ({target_11_3} - v(xarr.xcol11.xcell3.x))
bh11_4 0 xarr.xcol11.xcell4.x i = v(hold4) * ({target_11_4} - v(xarr.xcol11.xcell4.x))
bh11_5 0 xarr.xcol11.xcell5.x i = v(hold5) * ({target_11_5} - v(xarr.xcol11.xcell5.x))
bh11_6 0 xarr.xcol11.xcell6.x i = v(hold6) * ({target_11_6} - v(xarr.xcol11.xcell6.x))
bh11_7 0 xarr.xcol11.xcell7.x i = v(hold7) * ({target_11_7} - v(xarr.xcol11.xcell7.x))
bh11_8 0 xarr.xcol11.xcell8.x i = v(hold8) * ({target_11_8} - v(xarr.xcol11.xcell8.x))
bh11_9 0 xarr.xcol11.xcell9.x i = v(hold9) * ({target_11_9} - v(xarr.xcol11.xcell9.x))
bh11_10 0 xarr.xcol11.xcell10.x i = v(hold10) * ({target_11_10} - v(xarr.xcol11.xcell10.x))
bh11_11 0 xarr.xcol11.xcell11.x i = v(hold11) * ({target_11_11} - v(xarr.xcol11.xcell11.x))
bh11_12 0 xarr.xcol11.xcell12.x i = v(hold12) * ({target_11_12} - v(xarr.xcol11.xcell12.x))
bh11_13 0 xarr.xcol11.xcell13.x i = v(hold13) * ({target_11_13} - v(xarr.xcol11.xcell13.x))
bh11_14 0 xarr.xcol11.xcell14.x i = v(hold14) * ({target_11_14} - v(xarr.xcol11.xcell14.x))
bh11_15 0 xarr.xcol11.xcell15.x i = v(hold15) * ({target_11_15} - v(xarr.xcol11.xcell15.x))
bh12_0 0 xarr.xcol12.xcell0.x i = v(hold0) * ({target_12_0} - v(xarr.xcol12.xcell0.x))
bh12_1 0 xarr.xcol12.xcell1.x i = v(hold1) * ({target_12_1} - v(xarr.xcol12.xcell1.x))
bh12_2 0 xarr.xcol12.xcell2.x i = v(hold2) * ({target_12_2} - v(xarr.xcol12.xcell2.x))
bh12_3 0 xarr.xcol12.xcell3.x i = v(hold3) * ({target_12_3} - v(xarr.xcol12.xcell3.x))
bh12_4 0 xarr.xcol12.xcell4.x i = v(hold4) * ({target_12_4} - v(xarr.xcol12.xcell4.x))
bh12_5 0 xarr.xcol12.xcell5.x i = v(hold5) * ({target_12_5} - v(xarr.xcol12.xcell5.x))
bh12_6 0 xarr.xcol12.xcell6.x i = v(hold6) * ({target_12_6} - v(xarr.xcol12.xcell6.x))
bh12_7 0 xarr.xcol12.xcell7.x i = v(hold7) * ({target_12_7} - v(xarr.xcol12.xcell7.x))
bh12_8 0 xarr.xcol12.xcell8.x i = v(hold8) * ({target_12_8} - v(xarr.xcol12.xcell8.x))
bh12_9 0 xarr.xcol12.xcell9.x i = v(hold9) * ({target_12_9} - v(xarr.xcol12.xcell9.x))
bh12_10 0 xarr.xcol12.xcell10.x i = v(hold10) * ({target_12_10} - v(xarr.xcol12.xcell10.x))
bh12_11 0 xarr.xcol12.xcell11.x i = v(hold11) * ({target_12_11} - v(xarr.xcol12.xcell11.x))
bh12_12 0 xarr.xcol12.xcell12.x i = v(hold12) * ({target_12_12} - v(xarr.xcol12.xcell12.x))
bh12_13 0 xarr.xcol12.xcell13.x i = v(hold13) * ({target_12_13} - v(xarr.xcol12.xcell13.x))
bh12_14 0 xarr.xcol12.xcell14.x i = v(hold14) * ({target_12_14} - v(xarr.xcol12.xcell14.x))
bh12_15 0 xarr.xcol12.xcell15.x i = v(hold15) * ({target_12_15} - v(xarr.xcol12.xcell15.x))
bh13_0 0 xarr.xcol13.xcell0.x i = v(hold0) * ({target_13_0} - v(xarr.xcol13.xcell0.x))
bh13_1 0 xarr.xcol13.xcell1.x i = v(hold1) * ({target_13_1} - v(xarr.xcol13.xcell1.x))
bh13_2 0 xarr.xcol13.xcell2.x i = v(hold2) * ({target_13_2} - v(xarr.xcol13.xcell2.x))
bh13_3 0 xarr.xcol13.xcell3.x i = v(hold3) * ({target_13_3} - v(xarr.xcol13.xcell3.x))
bh13_4 0 xarr.xcol13.xcell4.x i = v(hold4) * ({target_13_4} - v(xarr.xcol13.xcell4.x))
bh13_5 0 xarr.xcol13.xcell5.x i = v(hold5) * ({target_13_5} - v(xarr.xcol13.xcell5.x))
bh13_6 0 xarr.xcol13.xcell6.x i = v(hold6) * ({target_13_6} - v(xarr.xcol13.xcell6.x))
bh13_7 0 xarr.xcol13.xcell7.x i = v(hold7) * ({target_13_7} - v(xarr.xcol13.xcell7.x))
bh13_8 0 xarr.xcol13.xcell8.x i = v(hold8) * ({target_13_8} - v(xarr.xcol13.xcell8.x))
bh13_9 0 xarr.xcol13.xcell9.x i = v(hold9) * ({target_13_9} - v(xarr.xcol13.xcell9.x))
bh13_10 0 xarr.xcol13.xcell10.x i = v(hold10) * ({target_13_10} - v(xarr.xcol13.xcell10.x))
bh13_11 0 xarr.xcol13.xcell11.x i = v(hold11) * ({target_13_11} - v(xarr.xcol13.xcell11.x))
bh13_12 0 xarr.xcol13.xcell12.x i = v(hold12) * ({target_13_12} - v(xarr.xcol13.xcell12.x))
bh13_13 0 xarr.xcol13.xcell13.x i = v(hold13) * ({target_13_13} - v(xarr.xcol13.xcell13.x))
bh13_14 0 xarr.xcol13.xcell14.x i = v(hold14) * ({target_13_14} - v(xarr.xcol13.xcell14.x))
bh13_15 0 xarr.xcol13.xcell15.x i = v(hold15) * ({target_13_15} - v(xarr.xcol13.xcell15.x))
bh14_0 0 xarr.xcol14.xcell0.x i = v(hold0) * ({target_14_0} - v(xarr.xcol14.xcell0.x))
bh14_1 0 xarr.xcol14.xcell1.x i = v(hold1) * ({target_14_1} - v(xarr.xcol14.xcell1.x))
bh14_2 0 xarr.xcol14.xcell2.x i = v(hold2) * ({target_14_2} - v(xarr.xcol14.xcell2.x))
bh14_3 0 xarr.xcol14.xcell3.x i = v(hold3) * ({target_14_3} - v(xarr.xcol14.xcell3.x))
bh14_4 0 xarr.xcol14.xcell4.x i = v(hold4) * ({target_14_4} - v(xarr.xcol14.xcell4.x))
bh14_5 0 xarr.xcol14.xcell5.x i = v(hold5) * ({target_14_5} - v(xarr.xcol14.xcell5.x))
bh14_6 0 xarr.xcol14.xcell6.x i = v(hold6) * ({target_14_6} - v(xarr.xcol14.xcell6.x))
bh14_7 0 xarr.xcol14.xcell7.x i = v(hold7) * ({target_14_7} - v(xarr.xcol14.xcell7.x))
bh14_8 0 xarr.xcol14.xcell8.x i = v(hold8) * ({target_14_8} - v(xarr.xcol14.xcell8.x))
bh14_9 0 xarr.xcol14.xcell9.x i = v(hold9) * ({target_14_9} - v(xarr.xcol14.xcell9.x))
bh14_10 0 xarr.xcol14.xcell10.x i = v(hold10) * ({target_14_10} - v(xarr.xcol14.xcell10.x))
bh14_11 0 xarr.xcol14.xcell11.x i = v(hold11) * ({target_14_11} - v(xarr.xcol14.xcell11.x))
bh14_12 0 xarr.xcol14.xcell12.x i = v(hold12) * ({target_14_12} - v(xarr.xcol14.xcell12.x))
bh14_13 0 xarr.xcol14.xcell13.x i = v(hold13) * ({target_14_13} - v(xarr.xcol14.xcell13.x))
bh14_14 0 xarr.xcol14.xcell14.x i = v(hold14) * ({target_14_14} - v(xarr.xcol14.xcell14.x))
bh14_15 0 xarr.xcol14.xcell15.x i = v(hold15) * ({target_14_15} - v(xarr.xcol14.xcell15.x))
bh15_0 0 xarr.xcol15.xcell0.x i = v(hold0) * ({target_15_0} - v(xarr.xcol15.xcell0.x))
bh15_1 0 xarr.xcol15.xcell1.x i = v(hold1) * ({target_15_1} - v(xarr.xcol15.xcell1.x))
bh15_2 0 xarr.xcol15.xcell2.x i = v(hold2) * ({target_15_2} - v(xarr.xcol15.xcell2.x))
bh15_3 0 xarr.xcol15.xcell3.x i = v(hold3) * ({target_15_3} - v(xarr.xcol15.xcell3.x))
bh15_4 0 xarr.xcol15.xcell4.x i = v(hold4) * ({target_15_4} - v(xarr.xcol15.xcell4.x))
bh15_5 0 xarr.xcol15.xcell5.x i = v(hold5) * ({target_15_5} - v(xarr.xcol15.xcell5.x))
bh15_6 0 xarr.xcol15.xcell6.x i = v(hold6) * ({target_15_6} - v(xarr.xcol15.xcell6.x))
bh15_7 0 xarr.xcol15.xcell7.x i = v(hold7) * ({target_15_7} - v(xarr.xcol15.xcell7.x))
bh15_8 0 xarr.xcol15.xcell8.x i = v(hold8) * ({target_15_8} - v(xarr.xcol15.xcell8.x))
bh15_9 0 xarr.xcol15.xcell9.x i = v(hold9) * ({target_15_9} - v(xarr.xcol15.xcell9.x))
bh15_10 0 xarr.xcol15.xcell10.x i = v(hold10) * ({target_15_10} - v(xarr.xcol15.xcell10.x))
bh15_11 0 xarr.xcol15.xcell11.x i = v(hold11) * ({target_15_11} - v(xarr.xcol15.xcell11.x))
bh15_12 0 xarr.xcol15.xcell12.x i = v(hold12) * ({target_15_12} - v(xarr.xcol15.xcell12.x))
bh15_13 0 xarr.xcol15.xcell13.x i = v(hold13) * ({target_15_13} - v(xarr.xcol15.xcell13.x))
bh15_14 0 xarr.xcol15.xcell14.x i = v(hold14) * ({target_15_14} - v(xarr.xcol15.xcell14.x))
bh15_15 0 xarr.xcol15.xcell15.x i = v(hold15) * ({target_15_15} - v(xarr.xcol15.xcell15.x))
