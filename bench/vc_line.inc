* Vc line, 1 mm of met3
* Wire model only. The line is 2.4 um wide with a neighbour 9 um away on each side. Resistance
* follows the kit's met3 sheet resistance of the corner (rm3, 0.047 ohm/sq typical). Capacitance
* is 0.113 fF/um, from the kit's typical met3-over-field figures at w = 2.4 um, s = 9 um (area
* 12.6 aF/um2, fringe 30.9 aF/um and coupling 10.5 aF/um a side), and is not varied by corner.
.param vc_line_width = 2.4
.param vc_line_section = 100
.param vc_line_r = {rm3*vc_line_section/vc_line_width}
.param vc_line_c = {0.113f*vc_line_section}

.subckt vc_line A B
R1 A n1 {vc_line_r}
Cw1 n1 0 {vc_line_c}
R2 n1 n2 {vc_line_r}
Cw2 n2 0 {vc_line_c}
R3 n2 n3 {vc_line_r}
Cw3 n3 0 {vc_line_c}
R4 n3 n4 {vc_line_r}
Cw4 n4 0 {vc_line_c}
R5 n4 n5 {vc_line_r}
Cw5 n5 0 {vc_line_c}
R6 n5 n6 {vc_line_r}
Cw6 n6 0 {vc_line_c}
R7 n6 n7 {vc_line_r}
Cw7 n7 0 {vc_line_c}
R8 n7 n8 {vc_line_r}
Cw8 n8 0 {vc_line_c}
R9 n8 n9 {vc_line_r}
Cw9 n9 0 {vc_line_c}
R10 n9 B {vc_line_r}
Cw10 B 0 {vc_line_c}
.ends vc_line
