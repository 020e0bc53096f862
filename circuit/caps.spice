* Capacitor array, unit Cu = 200 fF (typed out by circuit/caps_gen.py)
.subckt caps botp x cfo xe cfoe botn y ye vcm vss

* Top plate (PLUS) faces x, xe, y and ye. The bottom plate (MINUS) carries the larger parasitic and is
* placed on the driven nodes.

* Csp, 16 Cu
XCsp1 x botp cap_cmim w=11.5u l=11.5u ; 11.5 um square is one 200 fF unit
XCsp2 x botp cap_cmim w=11.5u l=11.5u ; 11.5 um square is one 200 fF unit
XCsp3 x botp cap_cmim w=11.5u l=11.5u ; 11.5 um square is one 200 fF unit
XCsp4 x botp cap_cmim w=11.5u l=11.5u ; 11.5 um square is one 200 fF unit
XCsp5 x botp cap_cmim w=11.5u l=11.5u ; 11.5 um square is one 200 fF unit
XCsp6 x botp cap_cmim w=11.5u l=11.5u ; 11.5 um square is one 200 fF unit
XCsp7 x botp cap_cmim w=11.5u l=11.5u ; 11.5 um square is one 200 fF unit
XCsp8 x botp cap_cmim w=11.5u l=11.5u ; 11.5 um square is one 200 fF unit
XCsp9 x botp cap_cmim w=11.5u l=11.5u ; 11.5 um square is one 200 fF unit
XCsp10 x botp cap_cmim w=11.5u l=11.5u ; 11.5 um square is one 200 fF unit
XCsp11 x botp cap_cmim w=11.5u l=11.5u ; 11.5 um square is one 200 fF unit
XCsp12 x botp cap_cmim w=11.5u l=11.5u ; 11.5 um square is one 200 fF unit
XCsp13 x botp cap_cmim w=11.5u l=11.5u ; 11.5 um square is one 200 fF unit
XCsp14 x botp cap_cmim w=11.5u l=11.5u ; 11.5 um square is one 200 fF unit
XCsp15 x botp cap_cmim w=11.5u l=11.5u ; 11.5 um square is one 200 fF unit
XCsp16 x botp cap_cmim w=11.5u l=11.5u ; 11.5 um square is one 200 fF unit

* Csn, 16 Cu
XCsn1 y botn cap_cmim w=11.5u l=11.5u ; same unit, matches Csp
XCsn2 y botn cap_cmim w=11.5u l=11.5u ; same unit, matches Csp
XCsn3 y botn cap_cmim w=11.5u l=11.5u ; same unit, matches Csp
XCsn4 y botn cap_cmim w=11.5u l=11.5u ; same unit, matches Csp
XCsn5 y botn cap_cmim w=11.5u l=11.5u ; same unit, matches Csp
XCsn6 y botn cap_cmim w=11.5u l=11.5u ; same unit, matches Csp
XCsn7 y botn cap_cmim w=11.5u l=11.5u ; same unit, matches Csp
XCsn8 y botn cap_cmim w=11.5u l=11.5u ; same unit, matches Csp
XCsn9 y botn cap_cmim w=11.5u l=11.5u ; same unit, matches Csp
XCsn10 y botn cap_cmim w=11.5u l=11.5u ; same unit, matches Csp
XCsn11 y botn cap_cmim w=11.5u l=11.5u ; same unit, matches Csp
XCsn12 y botn cap_cmim w=11.5u l=11.5u ; same unit, matches Csp
XCsn13 y botn cap_cmim w=11.5u l=11.5u ; same unit, matches Csp
XCsn14 y botn cap_cmim w=11.5u l=11.5u ; same unit, matches Csp
XCsn15 y botn cap_cmim w=11.5u l=11.5u ; same unit, matches Csp
XCsn16 y botn cap_cmim w=11.5u l=11.5u ; same unit, matches Csp

* Cfx, 1 Cu main and 3 Cu switched
XCfx1 x cfo cap_cmim w=11.5u l=11.5u ; same unit, the whole Cf at gain 16
XCfx2 xe cfoe cap_cmim w=11.5u l=11.5u ; same unit, joined at gain 4
XCfx3 xe cfoe cap_cmim w=11.5u l=11.5u ; same unit, joined at gain 4
XCfx4 xe cfoe cap_cmim w=11.5u l=11.5u ; same unit, joined at gain 4

* Cfy, 1 Cu main and 3 Cu switched
XCfy1 y vcm cap_cmim w=11.5u l=11.5u ; same unit, matches Cfx
XCfy2 ye vcm cap_cmim w=11.5u l=11.5u ; same unit, matches the switched Cfx units
XCfy3 ye vcm cap_cmim w=11.5u l=11.5u ; same unit, matches the switched Cfx units
XCfy4 ye vcm cap_cmim w=11.5u l=11.5u ; same unit, matches the switched Cfx units

* dummies
XCdi1 vss vss cap_cmim w=11.5u l=11.5u ; same unit, fills the 7 x 7 centroid grid
XCdi2 vss vss cap_cmim w=11.5u l=11.5u ; same unit, fills the 7 x 7 centroid grid
XCdi3 vss vss cap_cmim w=11.5u l=11.5u ; same unit, fills the 7 x 7 centroid grid
XCdi4 vss vss cap_cmim w=11.5u l=11.5u ; same unit, fills the 7 x 7 centroid grid
XCdi5 vss vss cap_cmim w=11.5u l=11.5u ; same unit, fills the 7 x 7 centroid grid
XCdi6 vss vss cap_cmim w=11.5u l=11.5u ; same unit, fills the 7 x 7 centroid grid
XCdi7 vss vss cap_cmim w=11.5u l=11.5u ; same unit, fills the 7 x 7 centroid grid
XCdi8 vss vss cap_cmim w=11.5u l=11.5u ; same unit, fills the 7 x 7 centroid grid
XCdi9 vss vss cap_cmim w=11.5u l=11.5u ; same unit, fills the 7 x 7 centroid grid
XCdr1 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr2 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr3 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr4 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr5 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr6 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr7 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr8 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr9 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr10 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr11 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr12 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr13 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr14 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr15 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr16 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr17 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr18 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr19 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr20 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr21 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr22 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr23 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr24 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr25 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr26 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr27 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr28 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr29 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr30 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr31 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
XCdr32 vss vss cap_cmim w=11.5u l=11.5u ; same unit, ring around the grid
.ends caps
