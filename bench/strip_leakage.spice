Delay pair control strip leakage
* ------------------------------------------------------------------------------
* strip_leakage.spice  Supply current of a delay pair's control strip
* ------------------------------------------------------------------------------
* The strip is the pair's decode gates. For each of the eight levels of ACT,
* TURN and SENS, one delay pair runs from its own supply, and beside it two
* delay cells wired as in the pair, with their enables set by bench sources to
* the levels that the strip gives them. The difference of the two supply
* currents is the strip's. The figure is eleven times the largest strip, which
* bounds the eleven strips of the TRO at any code.

vground vss 0 0
vhigh   on  0 {vdd}
vlow    off 0 0

* ------------------------------------------------------------------------------
* Pairs, named by ACT, TURN and SENS
* ------------------------------------------------------------------------------
*            FIN FOUT    RIN ROUT    ACT TURN SENS VDD    VSS
vp000 p000 0 {vdd}
xp000        off fp000   off rp000   off off  off  p000   vss delay_pair
vp001 p001 0 {vdd}
xp001        off fp001   off rp001   off off  on   p001   vss delay_pair
vp010 p010 0 {vdd}
xp010        off fp010   off rp010   off on   off  p010   vss delay_pair
vp011 p011 0 {vdd}
xp011        off fp011   off rp011   off on   on   p011   vss delay_pair
vp100 p100 0 {vdd}
xp100        off fp100   off rp100   on  off  off  p100   vss delay_pair
vp101 p101 0 {vdd}
xp101        off fp101   off rp101   on  off  on   p101   vss delay_pair
vp110 p110 0 {vdd}
xp110        off fp110   off rp110   on  on   off  p110   vss delay_pair
vp111 p111 0 {vdd}
xp111        off fp111   off rp111   on  on   on   p111   vss delay_pair

* ------------------------------------------------------------------------------
* The same cells without the strip
* ------------------------------------------------------------------------------
* Forward cell: EN0N = ACT SENS', EN0S = ACT SENS, EN1N = ACT', EN1S = 0.
* Return cell:  EN0N = TURN' SENS', EN0S = TURN' SENS, EN1N = TURN SENS',
* EN1S = TURN SENS. Each ENB is the complement of its EN.
*            D0  D1    Y      EN0N ENB0N EN0S ENB0S EN1N ENB1N EN1S ENB1S VDD  VSS
vc000 c000 0 {vdd}
xf000        off off   gf000  off  on    off  on    on   off   off  on    c000 vss delay_cell
xr000        off gf000 gr000  on   off   off  on    off  on    off  on    c000 vss delay_cell
vc001 c001 0 {vdd}
xf001        off off   gf001  off  on    off  on    on   off   off  on    c001 vss delay_cell
xr001        off gf001 gr001  off  on    on   off   off  on    off  on    c001 vss delay_cell
vc010 c010 0 {vdd}
xf010        off off   gf010  off  on    off  on    on   off   off  on    c010 vss delay_cell
xr010        off gf010 gr010  off  on    off  on    on   off   off  on    c010 vss delay_cell
vc011 c011 0 {vdd}
xf011        off off   gf011  off  on    off  on    on   off   off  on    c011 vss delay_cell
xr011        off gf011 gr011  off  on    off  on    off  on    on   off   c011 vss delay_cell
vc100 c100 0 {vdd}
xf100        off off   gf100  on   off   off  on    off  on    off  on    c100 vss delay_cell
xr100        off gf100 gr100  on   off   off  on    off  on    off  on    c100 vss delay_cell
vc101 c101 0 {vdd}
xf101        off off   gf101  off  on    on   off   off  on    off  on    c101 vss delay_cell
xr101        off gf101 gr101  off  on    on   off   off  on    off  on    c101 vss delay_cell
vc110 c110 0 {vdd}
xf110        off off   gf110  on   off   off  on    off  on    off  on    c110 vss delay_cell
xr110        off gf110 gr110  off  on    off  on    on   off   off  on    c110 vss delay_cell
vc111 c111 0 {vdd}
xf111        off off   gf111  off  on    on   off   off  on    off  on    c111 vss delay_cell
xr111        off gf111 gr111  off  on    off  on    off  on    on   off   c111 vss delay_cell

.control
set num_threads=1
op

* Strip current in pA for each level of ACT, TURN and SENS
let strip000_pa = 1e12 * (i(vc000) - i(vp000))
let strip001_pa = 1e12 * (i(vc001) - i(vp001))
let strip010_pa = 1e12 * (i(vc010) - i(vp010))
let strip011_pa = 1e12 * (i(vc011) - i(vp011))
let strip100_pa = 1e12 * (i(vc100) - i(vp100))
let strip101_pa = 1e12 * (i(vc101) - i(vp101))
let strip110_pa = 1e12 * (i(vc110) - i(vp110))
let strip111_pa = 1e12 * (i(vc111) - i(vp111))
let largest = max(max(max(strip000_pa, strip001_pa), max(strip010_pa, strip011_pa)), max(max(strip100_pa, strip101_pa), max(strip110_pa, strip111_pa)))
let strips_na = 11 * largest / 1000
let cells100_pa = -1e12 * i(vc100)
print strip000_pa strip001_pa strip010_pa strip011_pa strip100_pa strip101_pa strip110_pa strip111_pa
print cells100_pa strips_na
quit
.endc

.end
