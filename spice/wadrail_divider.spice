* Wadrail trim divider: res_high_po string, R_h with its switch, 32 PMOS tap switches
* Typed out by spice/write_divider.py from gmid/size_divider.py

.subckt wadrail_divider SEL_N31 SEL_N30 SEL_N29 SEL_N28 SEL_N27 SEL_N26 SEL_N25 SEL_N24 SEL_N23 SEL_N22 SEL_N21 SEL_N20 SEL_N19 SEL_N18 SEL_N17 SEL_N16 SEL_N15 SEL_N14 SEL_N13 SEL_N12 SEL_N11 SEL_N10 SEL_N9 SEL_N8 SEL_N7 SEL_N6 SEL_N5 SEL_N4 SEL_N3 SEL_N2 SEL_N1 SEL_N0 HS TAP VDD VSS

* STRING ABOVE THE TAPS
* Equal units of W=0.35, one length for the whole string, so that the ratio is set by counts
XRU01 VDD U01 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU02 U01 U02 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU03 U02 U03 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU04 U03 U04 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU05 U04 U05 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU06 U05 U06 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU07 U06 U07 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU08 U07 U08 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU09 U08 U09 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU10 U09 U10 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU11 U10 U11 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU12 U11 U12 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU13 U12 U13 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU14 U13 U14 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU15 U14 U15 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU16 U15 U16 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU17 U16 U17 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU18 U17 U18 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU19 U18 U19 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU20 U19 U20 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU21 U20 U21 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU22 U21 U22 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU23 U22 U23 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU24 U23 U24 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU25 U24 U25 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU26 U25 U26 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU27 U26 U27 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU28 U27 U28 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU29 U28 U29 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU30 U29 U30 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU31 U30 U31 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU32 U31 U32 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU33 U32 U33 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU34 U33 U34 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU35 U34 U35 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU36 U35 U36 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU37 U36 U37 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU38 U37 U38 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU39 U38 U39 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU40 U39 U40 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU41 U40 U41 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU42 U41 U42 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU43 U42 U43 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU44 U43 U44 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU45 U44 U45 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU46 U45 U46 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU47 U46 U47 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU48 U47 U48 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU49 U48 U49 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU50 U49 U50 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU51 U50 U51 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU52 U51 U52 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU53 U52 U53 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU54 U53 U54 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU55 U54 U55 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU56 U55 U56 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU57 U56 U57 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU58 U57 U58 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU59 U58 U59 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU60 U59 U60 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU61 U60 U61 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU62 U61 U62 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU63 U62 U63 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRU64 U63 T00 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670

* TAP SEGMENTS
* Graded lengths keep every trip step at 3.00 mV, because the trip goes as 1/k.
* W=0.69 is clear of the kit's narrow-width term and about doubles the lengths, so the 5 nm grid costs less step error.
XRS00 T00 T01 VSS sky130_fd_pr__res_high_po w=0.69 l=13.110
XRS01 T01 T02 VSS sky130_fd_pr__res_high_po w=0.69 l=13.055
XRS02 T02 T03 VSS sky130_fd_pr__res_high_po w=0.69 l=13.000
XRS03 T03 T04 VSS sky130_fd_pr__res_high_po w=0.69 l=12.945
XRS04 T04 T05 VSS sky130_fd_pr__res_high_po w=0.69 l=12.890
XRS05 T05 T06 VSS sky130_fd_pr__res_high_po w=0.69 l=12.840
XRS06 T06 T07 VSS sky130_fd_pr__res_high_po w=0.69 l=12.785
XRS07 T07 T08 VSS sky130_fd_pr__res_high_po w=0.69 l=12.730
XRS08 T08 T09 VSS sky130_fd_pr__res_high_po w=0.69 l=12.680
XRS09 T09 T10 VSS sky130_fd_pr__res_high_po w=0.69 l=12.630
XRS10 T10 T11 VSS sky130_fd_pr__res_high_po w=0.69 l=12.575
XRS11 T11 T12 VSS sky130_fd_pr__res_high_po w=0.69 l=12.525
XRS12 T12 T13 VSS sky130_fd_pr__res_high_po w=0.69 l=12.470
XRS13 T13 T14 VSS sky130_fd_pr__res_high_po w=0.69 l=12.420
XRS14 T14 T15 VSS sky130_fd_pr__res_high_po w=0.69 l=12.370
XRS15 T15 T16 VSS sky130_fd_pr__res_high_po w=0.69 l=12.320
XRS16 T16 T17 VSS sky130_fd_pr__res_high_po w=0.69 l=12.270
XRS17 T17 T18 VSS sky130_fd_pr__res_high_po w=0.69 l=12.220
XRS18 T18 T19 VSS sky130_fd_pr__res_high_po w=0.69 l=12.170
XRS19 T19 T20 VSS sky130_fd_pr__res_high_po w=0.69 l=12.120
XRS20 T20 T21 VSS sky130_fd_pr__res_high_po w=0.69 l=12.070
XRS21 T21 T22 VSS sky130_fd_pr__res_high_po w=0.69 l=12.025
XRS22 T22 T23 VSS sky130_fd_pr__res_high_po w=0.69 l=11.975
XRS23 T23 T24 VSS sky130_fd_pr__res_high_po w=0.69 l=11.925
XRS24 T24 T25 VSS sky130_fd_pr__res_high_po w=0.69 l=11.880
XRS25 T25 T26 VSS sky130_fd_pr__res_high_po w=0.69 l=11.830
XRS26 T26 T27 VSS sky130_fd_pr__res_high_po w=0.69 l=11.780
XRS27 T27 T28 VSS sky130_fd_pr__res_high_po w=0.69 l=11.735
XRS28 T28 T29 VSS sky130_fd_pr__res_high_po w=0.69 l=11.690
XRS29 T29 T30 VSS sky130_fd_pr__res_high_po w=0.69 l=11.640
XRS30 T30 T31 VSS sky130_fd_pr__res_high_po w=0.69 l=11.595

* STRING BELOW THE TAPS
XRL01 T31 L01 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL02 L01 L02 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL03 L02 L03 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL04 L03 L04 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL05 L04 L05 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL06 L05 L06 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL07 L06 L07 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL08 L07 L08 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL09 L08 L09 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL10 L09 L10 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL11 L10 L11 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL12 L11 L12 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL13 L12 L13 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL14 L13 L14 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL15 L14 L15 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL16 L15 L16 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL17 L16 L17 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL18 L17 L18 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL19 L18 L19 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL20 L19 L20 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL21 L20 L21 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL22 L21 L22 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL23 L22 L23 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL24 L23 L24 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL25 L24 L25 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL26 L25 L26 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL27 L26 L27 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL28 L27 L28 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL29 L28 L29 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL30 L29 L30 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL31 L30 L31 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL32 L31 L32 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL33 L32 L33 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL34 L33 L34 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL35 L34 L35 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL36 L35 L36 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL37 L36 L37 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL38 L37 L38 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL39 L38 L39 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL40 L39 L40 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL41 L40 L41 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL42 L41 L42 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL43 L42 L43 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL44 L43 L44 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL45 L44 L45 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL46 L45 L46 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL47 L46 L47 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL48 L47 L48 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL49 L48 L49 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL50 L49 L50 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL51 L50 L51 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL52 L51 L52 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL53 L52 L53 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL54 L53 L54 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL55 L54 L55 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL56 L55 L56 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL57 L56 L57 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL58 L57 L58 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL59 L58 L59 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL60 L59 L60 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL61 L60 L61 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL62 L61 L62 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL63 L62 L63 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL64 L63 L64 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL65 L64 L65 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL66 L65 L66 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL67 L66 L67 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL68 L67 L68 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL69 L68 L69 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL70 L69 L70 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL71 L70 L71 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL72 L71 L72 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL73 L72 L73 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL74 L73 L74 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL75 L74 L75 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL76 L75 L76 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL77 L76 L77 VSS sky130_fd_pr__res_high_po w=0.35 l=38.670
XRL78 L77 HYS VSS sky130_fd_pr__res_high_po w=0.35 l=38.670

* HYSTERESIS RESISTOR
XRH01 HYS H01 VSS sky130_fd_pr__res_high_po w=0.35 l=39.955
XRH02 H01 H02 VSS sky130_fd_pr__res_high_po w=0.35 l=39.955
XRH03 H02 H03 VSS sky130_fd_pr__res_high_po w=0.35 l=39.955
XRH04 H03 H04 VSS sky130_fd_pr__res_high_po w=0.35 l=39.955
XRH05 H04 VSS VSS sky130_fd_pr__res_high_po w=0.35 l=39.955

* R_H SWITCH
* HS shorts R_h while GOOD is low and TEST is low.
XMH HYS HS VSS VSS sky130_fd_pr__nfet_01v8 W=3.5 L=0.5 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58 $ R_on at most 0.5 % of R_h at VGS 1.45 V at every corner

* TAP SELECTOR
* 4 fingers of W=0.42 L=0.15 a tap, near the least settling time at ss_cold and 1.45 V.
* The shared well sits on the lowest tap, because body effect from VDD would leave the PMOS far below threshold at 1.45 V.
* The fingers are separate devices so that each is modelled at its own narrow width.
XPS00A TAP SEL_N0 T00 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS00B TAP SEL_N0 T00 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS00C TAP SEL_N0 T00 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS00D TAP SEL_N0 T00 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS01A TAP SEL_N1 T01 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS01B TAP SEL_N1 T01 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS01C TAP SEL_N1 T01 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS01D TAP SEL_N1 T01 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS02A TAP SEL_N2 T02 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS02B TAP SEL_N2 T02 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS02C TAP SEL_N2 T02 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS02D TAP SEL_N2 T02 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS03A TAP SEL_N3 T03 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS03B TAP SEL_N3 T03 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS03C TAP SEL_N3 T03 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS03D TAP SEL_N3 T03 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS04A TAP SEL_N4 T04 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS04B TAP SEL_N4 T04 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS04C TAP SEL_N4 T04 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS04D TAP SEL_N4 T04 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS05A TAP SEL_N5 T05 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS05B TAP SEL_N5 T05 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS05C TAP SEL_N5 T05 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS05D TAP SEL_N5 T05 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS06A TAP SEL_N6 T06 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS06B TAP SEL_N6 T06 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS06C TAP SEL_N6 T06 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS06D TAP SEL_N6 T06 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS07A TAP SEL_N7 T07 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS07B TAP SEL_N7 T07 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS07C TAP SEL_N7 T07 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS07D TAP SEL_N7 T07 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS08A TAP SEL_N8 T08 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS08B TAP SEL_N8 T08 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS08C TAP SEL_N8 T08 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS08D TAP SEL_N8 T08 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS09A TAP SEL_N9 T09 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS09B TAP SEL_N9 T09 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS09C TAP SEL_N9 T09 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS09D TAP SEL_N9 T09 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS10A TAP SEL_N10 T10 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS10B TAP SEL_N10 T10 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS10C TAP SEL_N10 T10 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS10D TAP SEL_N10 T10 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS11A TAP SEL_N11 T11 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS11B TAP SEL_N11 T11 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS11C TAP SEL_N11 T11 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS11D TAP SEL_N11 T11 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS12A TAP SEL_N12 T12 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS12B TAP SEL_N12 T12 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS12C TAP SEL_N12 T12 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS12D TAP SEL_N12 T12 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS13A TAP SEL_N13 T13 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS13B TAP SEL_N13 T13 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS13C TAP SEL_N13 T13 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS13D TAP SEL_N13 T13 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS14A TAP SEL_N14 T14 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS14B TAP SEL_N14 T14 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS14C TAP SEL_N14 T14 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS14D TAP SEL_N14 T14 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS15A TAP SEL_N15 T15 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS15B TAP SEL_N15 T15 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS15C TAP SEL_N15 T15 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS15D TAP SEL_N15 T15 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS16A TAP SEL_N16 T16 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS16B TAP SEL_N16 T16 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS16C TAP SEL_N16 T16 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS16D TAP SEL_N16 T16 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS17A TAP SEL_N17 T17 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS17B TAP SEL_N17 T17 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS17C TAP SEL_N17 T17 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS17D TAP SEL_N17 T17 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS18A TAP SEL_N18 T18 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS18B TAP SEL_N18 T18 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS18C TAP SEL_N18 T18 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS18D TAP SEL_N18 T18 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS19A TAP SEL_N19 T19 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS19B TAP SEL_N19 T19 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS19C TAP SEL_N19 T19 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS19D TAP SEL_N19 T19 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS20A TAP SEL_N20 T20 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS20B TAP SEL_N20 T20 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS20C TAP SEL_N20 T20 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS20D TAP SEL_N20 T20 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS21A TAP SEL_N21 T21 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS21B TAP SEL_N21 T21 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS21C TAP SEL_N21 T21 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS21D TAP SEL_N21 T21 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS22A TAP SEL_N22 T22 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS22B TAP SEL_N22 T22 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS22C TAP SEL_N22 T22 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS22D TAP SEL_N22 T22 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS23A TAP SEL_N23 T23 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS23B TAP SEL_N23 T23 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS23C TAP SEL_N23 T23 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS23D TAP SEL_N23 T23 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS24A TAP SEL_N24 T24 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS24B TAP SEL_N24 T24 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS24C TAP SEL_N24 T24 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS24D TAP SEL_N24 T24 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS25A TAP SEL_N25 T25 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS25B TAP SEL_N25 T25 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS25C TAP SEL_N25 T25 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS25D TAP SEL_N25 T25 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS26A TAP SEL_N26 T26 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS26B TAP SEL_N26 T26 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS26C TAP SEL_N26 T26 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS26D TAP SEL_N26 T26 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS27A TAP SEL_N27 T27 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS27B TAP SEL_N27 T27 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS27C TAP SEL_N27 T27 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS27D TAP SEL_N27 T27 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS28A TAP SEL_N28 T28 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS28B TAP SEL_N28 T28 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS28C TAP SEL_N28 T28 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS28D TAP SEL_N28 T28 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS29A TAP SEL_N29 T29 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS29B TAP SEL_N29 T29 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS29C TAP SEL_N29 T29 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS29D TAP SEL_N29 T29 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS30A TAP SEL_N30 T30 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS30B TAP SEL_N30 T30 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS30C TAP SEL_N30 T30 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS30D TAP SEL_N30 T30 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS31A TAP SEL_N31 T31 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS31B TAP SEL_N31 T31 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS31C TAP SEL_N31 T31 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XPS31D TAP SEL_N31 T31 T31 sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends wadrail_divider
