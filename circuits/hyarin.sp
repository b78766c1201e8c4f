* hyarin analog core
.subckt hyarin vdd vss ref clk_p clk_n ref_clk pe_large cmp
+ band0 band1 band2 band3 ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 t0 t1 t2
+ en_bias en_reg en_ref en_out div_rst pfd_rst hold force_up force_dn isolate
+ dac_rst d0 d1 d2 d3 d4 d5 cmp_clk boost div_clk coarse w0 w1 w2

* reference path
xrefbuf vdd vss en_ref ref ref_clk ref_s ref_sb ref_d pulse refbuf
xpfd vdd vss ref_d div up dn pfd_rst pfd

* both pumps share vctrl
xsampler vdd vss p3 n3 ref_s ref_sb pulse iss hold vctrl sampler
xpump vdd vss up dn ipfd ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 irest coarse force_up force_dn hold vctrl c1 pump
xhandover vdd vss up dn itotal iss ipfd pe_large handover
xfilter vdd vss vctrl c1 isolate filter
xfollower vdd vss isolate c1 vctrl follower

* oscillator
xbias vdd vss en_bias t0 t1 t2 boost w0 w1 w2 itotal ireg icmp irest vlo vhi bias
xregulator vdd vss vctrl vreg en_reg ireg regulator
xring vdd vreg vss band0 band1 band2 band3 p1 n1 p2 n2 p3 n3 ring
* The divider taps the sampler's pair, so the PFD's zero follows the sampler's crossing at every
* frequency. The other four ring nodes carry dummies of the sampler's 6.4 fF and the divider's
* 0.34 fF, less what the output buffer already puts on p2 and n2.
xdivider vdd vss vreg p3 n3 ndiv0 ndiv1 ndiv2 ndiv3 ndiv4 div_rst div div_clk divider
Cdummy_p1 p1 vss {6.74f*cscale}
Cdummy_n1 n1 vss {6.74f*cscale}
Cdummy_p2 p2 vss {6.4f*cscale}
Cdummy_n2 n2 vss {6.4f*cscale}
xoutbuf vdd vss vreg p2 n2 en_out clk_p clk_n outbuf

* control store
xcdac vdd vss d0 d1 d2 d3 d4 d5 dac_rst vlo vhi vdac cdac
xcomparator vdd vss cmp_clk c1 vdac cmp comparator

* wire load
Cw_ref_s ref_s vss {cwire}
Cw_ref_sb ref_sb vss {cwire}
Cw_ref_d ref_d vss {cwire}
Cw_pulse pulse vss {cwire}
Cw_div div vss {cwire}
Cw_up up vss {cwire}
Cw_dn dn vss {cwire}
Cw_iss iss vss {cwire}
Cw_ipfd ipfd vss {cwire}
Cw_itotal itotal vss {cwire}
Cw_ireg ireg vss {cwire}
Cw_icmp icmp vss {cwire}
Cw_irest irest vss {cwire}
Cw_vctrl vctrl vss {cwire}
Cw_c1 c1 vss {cwire}
Cw_vreg vreg vss {cwire}
Cw_p1 p1 vss {cwire}
Cw_n1 n1 vss {cwire}
Cw_p2 p2 vss {cwire}
Cw_n2 n2 vss {cwire}
Cw_p3 p3 vss {cwire}
Cw_n3 n3 vss {cwire}
Cw_vlo vlo vss {cwire}
Cw_vhi vhi vss {cwire}
Cw_vdac vdac vss {cwire}

* wire load on the ports
Cw_ref ref vss {cwire}
Cw_ref_clk ref_clk vss {cwire}
Cw_clk_p clk_p vss {cwire}
Cw_clk_n clk_n vss {cwire}
Cw_pe_large pe_large vss {cwire}
Cw_cmp cmp vss {cwire}
Cw_div_clk div_clk vss {cwire}
Cw_band0 band0 vss {cwire}
Cw_band1 band1 vss {cwire}
Cw_band2 band2 vss {cwire}
Cw_band3 band3 vss {cwire}
Cw_ndiv0 ndiv0 vss {cwire}
Cw_ndiv1 ndiv1 vss {cwire}
Cw_ndiv2 ndiv2 vss {cwire}
Cw_ndiv3 ndiv3 vss {cwire}
Cw_ndiv4 ndiv4 vss {cwire}
Cw_t0 t0 vss {cwire}
Cw_t1 t1 vss {cwire}
Cw_t2 t2 vss {cwire}
Cw_boost boost vss {cwire}
Cw_en_bias en_bias vss {cwire}
Cw_en_reg en_reg vss {cwire}
Cw_en_ref en_ref vss {cwire}
Cw_en_out en_out vss {cwire}
Cw_div_rst div_rst vss {cwire}
Cw_pfd_rst pfd_rst vss {cwire}
Cw_hold hold vss {cwire}
Cw_force_up force_up vss {cwire}
Cw_force_dn force_dn vss {cwire}
Cw_isolate isolate vss {cwire}
Cw_dac_rst dac_rst vss {cwire}
Cw_d0 d0 vss {cwire}
Cw_d1 d1 vss {cwire}
Cw_d2 d2 vss {cwire}
Cw_d3 d3 vss {cwire}
Cw_d4 d4 vss {cwire}
Cw_d5 d5 vss {cwire}
Cw_cmp_clk cmp_clk vss {cwire}
Cw_coarse coarse vss {cwire}
Cw_w0 w0 vss {cwire}
Cw_w1 w1 vss {cwire}
Cw_w2 w2 vss {cwire}
.ends hyarin
