* ============================================================================
* cdsadc_dumpbuf.spice   V_CMR follower that sinks the idle input
* ============================================================================

* The follower is built as an OTA with its own inverting input, closed at the
* level below, so that the stability testbench can open the loop.
.subckt cdsadc_dumpbuf_ota INP INN OUT VBN VDD VSS

* ----------------------------------------------------------------------------
* Input pair and mirror
* ----------------------------------------------------------------------------

* Tail of two units, 5 uA
XMT   TAIL VBN  VSS  VSS  sg13_lv_nmos w=1u  l=2u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u m=2

* gm/ID 24 at 2.5 uA, area for 0.7 mV offset sigma
XM1   X    INP  TAIL VSS  sg13_lv_nmos w=32u l=2u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u
XM2   D2   INN  TAIL VSS  sg13_lv_nmos w=32u l=2u ng=1 as=10.88p ad=10.88p ps=64.68u pd=64.68u

* gm/ID 17 at L 4u keeps VSG below 0.5 V and the mirror's share at 0.2 mV
XM3   D2   D2   VDD  VDD  sg13_lv_pmos w=24u l=4u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u
XM4   X    D2   VDD  VDD  sg13_lv_pmos w=24u l=4u ng=1 as=8.16p ad=8.16p ps=48.68u pd=48.68u

* ----------------------------------------------------------------------------
* Output stage and compensation
* ----------------------------------------------------------------------------

* Sink of five units: 12.5 uA covers 10 uA into OUT with the source nearly off
XMSK  OUT  VBN  VSS  VSS  sg13_lv_nmos w=1u  l=2u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u m=5

* gm/ID 18 at L 0.5u, 225 uS sets the output pole near 30 MHz with 1 pF
XMP2  OUT  X    VDD  VDD  sg13_lv_pmos w=20u l=0.5u ng=1 as=6.8p  ad=6.8p  ps=40.68u pd=40.68u

XRZ   OUT  Z    VSS  rppd w=0.5u l=45u b=0
XCC   Z    X    cap_cmim w=26u l=26u

.ends cdsadc_dumpbuf_ota

.subckt cdsadc_dumpbuf VIN OUT VBN VDD VSS
XOTA  VIN  OUT  OUT  VBN  VDD  VSS  cdsadc_dumpbuf_ota
.ends cdsadc_dumpbuf
