.subckt brasar_core vinp vinn vref vdd vss clk pd clk_g comp
+ c_idle c_trk c_top c_shrt c_vcm c_pdn c_cmp c_rst
+ c_phi0 c_phi1 c_phi2 c_phi3 c_phi4 c_phi5 c_phi6 c_phi7 c_phi8 c_phi9 c_phi10
+ c_plo0 c_plo1 c_plo2 c_plo3 c_plo4 c_plo5 c_plo6 c_plo7 c_plo8 c_plo9 c_plo10
+ c_nhi0 c_nhi1 c_nhi2 c_nhi3 c_nhi4 c_nhi5 c_nhi6 c_nhi7 c_nhi8 c_nhi9 c_nhi10
+ c_nlo0 c_nlo1 c_nlo2 c_nlo3 c_nlo4 c_nlo5 c_nlo6 c_nlo7 c_nlo8 c_nlo9 c_nlo10

* INTERFACE BUFFERS AND CLOCK GATE
* Supplies come first: ngspice misreads a node named like a parameter (vdd)
* when it stands beyond about the 96th port of a subcircuit call.
xbuffers vdd vss clk pd c_idle c_trk c_top c_shrt c_vcm c_pdn c_cmp c_rst
+ c_phi0 c_phi1 c_phi2 c_phi3 c_phi4 c_phi5 c_phi6 c_phi7 c_phi8 c_phi9 c_phi10
+ c_plo0 c_plo1 c_plo2 c_plo3 c_plo4 c_plo5 c_plo6 c_plo7 c_plo8 c_plo9 c_plo10
+ c_nhi0 c_nhi1 c_nhi2 c_nhi3 c_nhi4 c_nhi5 c_nhi6 c_nhi7 c_nhi8 c_nhi9 c_nhi10
+ c_nlo0 c_nlo1 c_nlo2 c_nlo3 c_nlo4 c_nlo5 c_nlo6 c_nlo7 c_nlo8 c_nlo9 c_nlo10
+ clk_g trk trkb top_en shrt_en vcm_en vcm_enb pdn cmp_clk cmp_rst
+ pg_p0 pg_p1 pg_p2 pg_p3 pg_p4 pg_p5 pg_p6 pg_p7 pg_p8 pg_p9 pg_p10
+ ng_p0 ng_p1 ng_p2 ng_p3 ng_p4 ng_p5 ng_p6 ng_p7 ng_p8 ng_p9 ng_p10
+ pg_n0 pg_n1 pg_n2 pg_n3 pg_n4 pg_n5 pg_n6 pg_n7 pg_n8 pg_n9 pg_n10
+ ng_n0 ng_n1 ng_n2 ng_n3 ng_n4 ng_n5 ng_n6 ng_n7 ng_n8 ng_n9 ng_n10
+ sar_buffers

* SIDE P
xsampler_p vinp bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bpd trk trkb vdd vss sar_sampler
xdriver_p bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bpd
+ pg_p0 pg_p1 pg_p2 pg_p3 pg_p4 pg_p5 pg_p6 pg_p7 pg_p8 pg_p9 pg_p10
+ ng_p0 ng_p1 ng_p2 ng_p3 ng_p4 ng_p5 ng_p6 ng_p7 ng_p8 ng_p9 ng_p10
+ vref vss sar_dac_driver
xarray_p top_p bp0 bp1 bp2 bp3 bp4 bp5 bp6 bp7 bp8 bp9 bpd vss sar_dac_array

* SIDE N
xsampler_n vinn bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bnd trk trkb vdd vss sar_sampler
xdriver_n bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bnd
+ pg_n0 pg_n1 pg_n2 pg_n3 pg_n4 pg_n5 pg_n6 pg_n7 pg_n8 pg_n9 pg_n10
+ ng_n0 ng_n1 ng_n2 ng_n3 ng_n4 ng_n5 ng_n6 ng_n7 ng_n8 ng_n9 ng_n10
+ vref vss sar_dac_driver
xarray_n top_n bn0 bn1 bn2 bn3 bn4 bn5 bn6 bn7 bn8 bn9 bnd vss sar_dac_array

* TOP PLATES AND COMMON MODE
xvcm top_p top_n vcm top_en shrt_en vcm_en vcm_enb pdn vref vdd vss sar_vcm

* COMPARATOR
* Side p carries the input minus the DAC, so the bit is kept when top_n is above top_p.
xcomparator top_n top_p cmp_clk cmp_rst comp comp_b vdd vss sar_comparator

* WIRE LOADS
* Only the wires between leaves, from a floorplan at about 0.2 fF/um. Each array has a
* drivers row and then a samplers row below its bit exits. The comparator sits between
* the arrays with the vcm switches beside its inputs, the interface buffers below it,
* and the controller below everything. top_p and top_n are mirror images and run
* away from the clocked nets, so their loads are equal.
cwire_top_p top_p vss 5f   ; 25 um from the array's inner edge to the comparator and switches
cwire_top_n top_n vss 5f
cwire_vinp vinp vss 4f   ; 20 um from the pin to the samplers
cwire_vinn vinn vss 4f
cwire_trk trk vss 40f   ; 200 um, buffers to both samplers rows
cwire_trkb trkb vss 40f
cwire_clk_g clk_g vss 100f   ; 40 flops of the controller at 1.8 fF and 150 um of tree
cwire_comp comp vss 24f   ; 120 um down to the controller
cwire_comp_b comp_b vss 2f
cwire_cmp_clk cmp_clk vss 4f   ; 20 um from the buffers
cwire_cmp_rst cmp_rst vss 4f
cwire_top_en top_en vss 6f   ; 30 um to the vcm switches
cwire_shrt_en shrt_en vss 6f
cwire_vcm_en vcm_en vss 6f
cwire_vcm_enb vcm_enb vss 6f
cwire_pdn pdn vss 6f

* Bit nets from each array's exits, spread over 100 um, to its 28 um drivers row and on to its samplers, about 60 um
cwire_bp0 bp0 vss 12f
cwire_bp1 bp1 vss 12f
cwire_bp2 bp2 vss 12f
cwire_bp3 bp3 vss 12f
cwire_bp4 bp4 vss 12f
cwire_bp5 bp5 vss 12f
cwire_bp6 bp6 vss 12f
cwire_bp7 bp7 vss 12f
cwire_bp8 bp8 vss 12f
cwire_bp9 bp9 vss 12f
cwire_bpd bpd vss 12f
cwire_bn0 bn0 vss 12f
cwire_bn1 bn1 vss 12f
cwire_bn2 bn2 vss 12f
cwire_bn3 bn3 vss 12f
cwire_bn4 bn4 vss 12f
cwire_bn5 bn5 vss 12f
cwire_bn6 bn6 vss 12f
cwire_bn7 bn7 vss 12f
cwire_bn8 bn8 vss 12f
cwire_bn9 bn9 vss 12f
cwire_bnd bnd vss 12f

* Driver gates from the buffers in the middle to the drivers row under each array, about 100 um
cwire_pg_p0 pg_p0 vss 20f
cwire_pg_p1 pg_p1 vss 20f
cwire_pg_p2 pg_p2 vss 20f
cwire_pg_p3 pg_p3 vss 20f
cwire_pg_p4 pg_p4 vss 20f
cwire_pg_p5 pg_p5 vss 20f
cwire_pg_p6 pg_p6 vss 20f
cwire_pg_p7 pg_p7 vss 20f
cwire_pg_p8 pg_p8 vss 20f
cwire_pg_p9 pg_p9 vss 20f
cwire_pg_p10 pg_p10 vss 20f
cwire_ng_p0 ng_p0 vss 20f
cwire_ng_p1 ng_p1 vss 20f
cwire_ng_p2 ng_p2 vss 20f
cwire_ng_p3 ng_p3 vss 20f
cwire_ng_p4 ng_p4 vss 20f
cwire_ng_p5 ng_p5 vss 20f
cwire_ng_p6 ng_p6 vss 20f
cwire_ng_p7 ng_p7 vss 20f
cwire_ng_p8 ng_p8 vss 20f
cwire_ng_p9 ng_p9 vss 20f
cwire_ng_p10 ng_p10 vss 20f
cwire_pg_n0 pg_n0 vss 20f
cwire_pg_n1 pg_n1 vss 20f
cwire_pg_n2 pg_n2 vss 20f
cwire_pg_n3 pg_n3 vss 20f
cwire_pg_n4 pg_n4 vss 20f
cwire_pg_n5 pg_n5 vss 20f
cwire_pg_n6 pg_n6 vss 20f
cwire_pg_n7 pg_n7 vss 20f
cwire_pg_n8 pg_n8 vss 20f
cwire_pg_n9 pg_n9 vss 20f
cwire_pg_n10 pg_n10 vss 20f
cwire_ng_n0 ng_n0 vss 20f
cwire_ng_n1 ng_n1 vss 20f
cwire_ng_n2 ng_n2 vss 20f
cwire_ng_n3 ng_n3 vss 20f
cwire_ng_n4 ng_n4 vss 20f
cwire_ng_n5 ng_n5 vss 20f
cwire_ng_n6 ng_n6 vss 20f
cwire_ng_n7 ng_n7 vss 20f
cwire_ng_n8 ng_n8 vss 20f
cwire_ng_n9 ng_n9 vss 20f
cwire_ng_n10 ng_n10 vss 20f
.ends brasar_core
