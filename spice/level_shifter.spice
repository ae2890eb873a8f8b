* ==============================================================================
* level_shifter.spice  cross-coupled shifters between dvdd and vdda
* ==============================================================================
* The latch NMOS must overpower a PMOS held on by the other supply (1.08 V of gate drive
* against 1.32 V at ss, -40 C), so the latch PMOS are narrow and long. NMOS stay at
* minimum length, where their off current is lowest; PMOS at 0.5u leak a tenth of minimum.

* ------------------------------------------------------------------------------
* level_up  dvdd input, vdda output
* ------------------------------------------------------------------------------
.subckt level_up vdda dvdd vss in out

* ---- input inverter, dvdd ------------------------------------------------------
XMIP inb  in   dvdd dvdd sg13_lv_pmos w=0.3u  l=0.5u  ng=1
XMIN inb  in   vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1

* ---- latch, vdda ------------------------------------------------------------------
XMN1 a    in   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ 4 times the PMOS at ss, -40 C
XMN2 b    inb  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMP1 a    b    vdda vdda sg13_lv_pmos w=0.15u l=0.5u  ng=1
XMP2 b    a    vdda vdda sg13_lv_pmos w=0.15u l=0.5u  ng=1

* ---- output inverter, vdda --------------------------------------------------------
XMOP out  a    vdda vdda sg13_lv_pmos w=0.5u  l=0.5u  ng=1
XMON out  a    vss  vss  sg13_lv_nmos w=0.2u  l=0.13u ng=1

* ---- wire load estimate -----------------------------------------------------------
XCW1 inb  vss  cparasitic c=5f
XCW2 a    vss  cparasitic c=5f
XCW3 b    vss  cparasitic c=5f

.ends level_up

* ------------------------------------------------------------------------------
* level_down  vdda input, dvdd output
* ------------------------------------------------------------------------------
.subckt level_down vdda dvdd vss in out

* ---- input inverter, vdda ------------------------------------------------------
XMIP inb  in   vdda vdda sg13_lv_pmos w=0.3u  l=0.5u  ng=1
XMIN inb  in   vss  vss  sg13_lv_nmos w=0.15u l=0.13u ng=1

* ---- latch, dvdd ------------------------------------------------------------------
XMN1 a    in   vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1   $ 4 times the PMOS at ss, -40 C
XMN2 b    inb  vss  vss  sg13_lv_nmos w=0.3u  l=0.13u ng=1
XMP1 a    b    dvdd dvdd sg13_lv_pmos w=0.15u l=0.5u  ng=1
XMP2 b    a    dvdd dvdd sg13_lv_pmos w=0.15u l=0.5u  ng=1

* ---- output inverter, dvdd --------------------------------------------------------
XMOP out  a    dvdd dvdd sg13_lv_pmos w=0.5u  l=0.5u  ng=1
XMON out  a    vss  vss  sg13_lv_nmos w=0.2u  l=0.13u ng=1

* ---- wire load estimate -----------------------------------------------------------
XCW1 inb  vss  cparasitic c=5f
XCW2 a    vss  cparasitic c=5f
XCW3 b    vss  cparasitic c=5f

.ends level_down
