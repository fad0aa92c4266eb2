* ============================================================================
* replica_column.spice : code-selected replica bitline
* ============================================================================

* Each replica cell is the bitcell's read path: access device on rwl over a
* pull-down, at the bitcell's sizes and junctions. The code sets how many
* pull-downs are on (code 0 to 7 gives 1, 1, 2, 4, 8, 16, 16, 16 cells).
*
* The mid node of a disabled cell is held high only while rwl is low. A hold
* that stayed on would source current into rbl through the access device as
* soon as rbl fell a threshold below vdd, and fight the enabled cells.

.subckt replica_column rbl rwl pch_b c0 c0b c1 c1b c2 c2b vdd vss

* ----------------------------------------------------------------------------
* Precharge
* ----------------------------------------------------------------------------

xpre    rbl   pch_b vdd  vdd sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29   as=0.29   pd=2.58  ps=2.58

* ----------------------------------------------------------------------------
* Group enables
* ----------------------------------------------------------------------------

* en1 = c2+c1, code 2 and up
xe1_n1  en1   c2b   se1  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.0609 pd=1.42  ps=0.71
xe1_n2  se1   c1b   vss  vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71  ps=1.42
xe1_p1  en1   c2b   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71  ps=1.42
xe1_p2  en1   c1b   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71  ps=1.42

* en2 = c2+c1.c0, code 3 and up
xe2_n1  en2   c2b   se2  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.1218 pd=2.26  ps=1.13
xe2_n2  se2   c1b   vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13  ps=2.26
xe2_n3  se2   c0b   vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13  ps=2.26
xe2_p1  en2   c2b   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13  ps=2.26
xe2_p2  en2   c1b   pe2  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13  ps=1.13
xe2_p3  pe2   c0b   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13  ps=2.26

* en3 is c2 itself, code 4 and up

* en4 = c2.(c1+c0), code 5 and up
xe4_n1  en4   c2b   vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13  ps=2.26
xe4_n2  en4   c1b   se4  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.1218 pd=1.13  ps=1.13
xe4_n3  se4   c0b   vss  vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.1218 as=0.2436 pd=1.13  ps=2.26
xe4_p1  pe4   c2b   vdd  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.4872 pd=1.97  ps=3.94
xe4_p2  en4   c1b   pe4  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.2436 pd=1.97  ps=1.97
xe4_p3  en4   c0b   pe4  vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.2436 as=0.2436 pd=1.97  ps=1.97

* ----------------------------------------------------------------------------
* Hold rails, on while rwl is low
* ----------------------------------------------------------------------------

xh1     hold1 rwl   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xh2     hold2 rwl   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xh3     hold3 rwl   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42
xh4     hold4 rwl   vdd  vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42  ps=1.42

* ----------------------------------------------------------------------------
* Replica cells
* ----------------------------------------------------------------------------

* cell 0, always on
xa0     rbl   rwl   m0   vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.087  pd=1.78  ps=0.89
xd0     m0    vdd   vss  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.174  as=0.348  pd=1.49  ps=2.98

* cell 1 on en1
xa1     rbl   rwl   m1   vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.087  pd=1.78  ps=0.89
xd1     m1    en1   vss  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.174  as=0.348  pd=1.49  ps=2.98
xk1     m1    en1   hold1 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71  ps=1.42

* cells 2 and 3 on en2
xa2     rbl   rwl   m2   vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.087  pd=1.78  ps=0.89
xd2     m2    en2   vss  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.174  as=0.348  pd=1.49  ps=2.98
xk2     m2    en2   hold2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71  ps=1.42
xa3     rbl   rwl   m3   vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.087  pd=1.78  ps=0.89
xd3     m3    en2   vss  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.174  as=0.348  pd=1.49  ps=2.98
xk3     m3    en2   hold2 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71  ps=1.42

* cells 4 to 7 on c2
xa4     rbl   rwl   m4   vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.087  pd=1.78  ps=0.89
xd4     m4    c2    vss  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.174  as=0.348  pd=1.49  ps=2.98
xk4     m4    c2    hold3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71  ps=1.42
xa5     rbl   rwl   m5   vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.087  pd=1.78  ps=0.89
xd5     m5    c2    vss  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.174  as=0.348  pd=1.49  ps=2.98
xk5     m5    c2    hold3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71  ps=1.42
xa6     rbl   rwl   m6   vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.087  pd=1.78  ps=0.89
xd6     m6    c2    vss  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.174  as=0.348  pd=1.49  ps=2.98
xk6     m6    c2    hold3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71  ps=1.42
xa7     rbl   rwl   m7   vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.087  pd=1.78  ps=0.89
xd7     m7    c2    vss  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.174  as=0.348  pd=1.49  ps=2.98
xk7     m7    c2    hold3 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71  ps=1.42

* cells 8 to 15 on en4
xa8     rbl   rwl   m8   vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.087  pd=1.78  ps=0.89
xd8     m8    en4   vss  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.174  as=0.348  pd=1.49  ps=2.98
xk8     m8    en4   hold4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71  ps=1.42
xa9     rbl   rwl   m9   vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.087  pd=1.78  ps=0.89
xd9     m9    en4   vss  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.174  as=0.348  pd=1.49  ps=2.98
xk9     m9    en4   hold4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71  ps=1.42
xa10    rbl   rwl   m10  vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.087  pd=1.78  ps=0.89
xd10    m10   en4   vss  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.174  as=0.348  pd=1.49  ps=2.98
xk10    m10   en4   hold4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71  ps=1.42
xa11    rbl   rwl   m11  vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.087  pd=1.78  ps=0.89
xd11    m11   en4   vss  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.174  as=0.348  pd=1.49  ps=2.98
xk11    m11   en4   hold4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71  ps=1.42
xa12    rbl   rwl   m12  vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.087  pd=1.78  ps=0.89
xd12    m12   en4   vss  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.174  as=0.348  pd=1.49  ps=2.98
xk12    m12   en4   hold4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71  ps=1.42
xa13    rbl   rwl   m13  vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.087  pd=1.78  ps=0.89
xd13    m13   en4   vss  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.174  as=0.348  pd=1.49  ps=2.98
xk13    m13   en4   hold4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71  ps=1.42
xa14    rbl   rwl   m14  vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.087  pd=1.78  ps=0.89
xd14    m14   en4   vss  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.174  as=0.348  pd=1.49  ps=2.98
xk14    m14   en4   hold4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71  ps=1.42
xa15    rbl   rwl   m15  vss sky130_fd_pr__nfet_01v8 w=0.6  l=0.15 ad=0.174  as=0.087  pd=1.78  ps=0.89
xd15    m15   en4   vss  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.174  as=0.348  pd=1.49  ps=2.98
xk15    m15   en4   hold4 vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.0609 as=0.1218 pd=0.71  ps=1.42

* ----------------------------------------------------------------------------
* Word-line load
* ----------------------------------------------------------------------------

* Brings rwl to the gate load of a data word line (17 cells, 34 access gates,
* half over a stored 0), so both rise alike. Exact at code 0 and 1.
xwl_on  vss   rwl   vss  vss sky130_fd_pr__nfet_01v8 w=9.6  l=0.15 ad=2.784  as=2.784  pd=19.78 ps=19.78
xwl_off vdd   rwl   vdd  vss sky130_fd_pr__nfet_01v8 w=1.2  l=0.15 ad=0.348  as=0.348  pd=2.98  ps=2.98

.ends replica_column
