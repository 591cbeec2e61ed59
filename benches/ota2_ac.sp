ota2 loop gain in its integration, hold and reset networks

* integration phase
vdd_ph2 vdd_ph2 0 {vdd}
vp1_ph2 p1_ph2 0 0
vp1b_ph2 p1b_ph2 0 {vdd}
vp2_ph2 p2_ph2 0 {vdd}
vp2b_ph2 p2b_ph2 0 0
vrs_ph2 rs_ph2 0 0
vrsb_ph2 rsb_ph2 0 {vdd}
vcm_ph2 cmsrc_ph2 0 0.9
rcm_ph2 cmsrc_ph2 vcm_ph2 500
vrp_ph2 rpsrc_ph2 0 1.3
rrp_ph2 rpsrc_ph2 refp_ph2 500
vrn_ph2 rnsrc_ph2 0 0.5
rrn_ph2 rnsrc_ph2 refn_ph2 500
* bias current of about 1 uA, in place of the bias block
vib_ph2 ibsrc_ph2 0 10
rib_ph2 ibsrc_ph2 ibn_ph2 10meg

xdut_ph2 sp_ph2 sn_ph2 dp_ph2 dn_ph2 cmc_ph2 vb_ph2 ibn_ph2 vdd_ph2 0 ota2
* loop break at the outputs, zero-volt probes and current injection
vpp_ph2 dp_ph2 op_ph2 dc 0 ac 0
vpn_ph2 dn_ph2 on_ph2 dc 0 ac 0
ipp_ph2 0 op_ph2 dc 0 ac 0
ipn_ph2 0 on_ph2 dc 0 ac 0

xcmfb_ph2 op_ph2 on_ph2 vcm_ph2 vb_ph2 cmc_ph2 p1_ph2 p1b_ph2 p2_ph2 p2b_ph2 vdd_ph2 0 cmfb
* cmc sees only capacitors at dc, and its switched steady state is vb + (output common mode - vcm)
* 1 gohm from that level sets it and is negligible near crossover
ecp_ph2 lsp_ph2 op_ph2 vb_ph2 vcm_ph2 1
ecn_ph2 lsn_ph2 on_ph2 vb_ph2 vcm_ph2 1
rcp_ph2 lsp_ph2 cmc_ph2 1g
rcn_ph2 lsn_ph2 cmc_ph2 1g

* the summing nodes hold charge only, so 1 gohm to vcm sets their dc level
xcfa_ph2_1 sp_ph2 on_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfa_ph2_2 sp_ph2 on_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfa_ph2_3 sp_ph2 on_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfa_ph2_4 sp_ph2 on_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfa_ph2_5 sp_ph2 on_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfa_ph2_6 sp_ph2 on_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfa_ph2_7 sp_ph2 on_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
rdca_ph2 sp_ph2 vcm_ph2 1g
xsrfa_ph2 sp_ph2 on_ph2 rs_ph2 rsb_ph2 vdd_ph2 0 tgate_1
xsrva_ph2 sp_ph2 vcm_ph2 rs_ph2 rsb_ph2 vdd_ph2 0 tgate_1
xcsa_ph2_1 ta_ph2 ba_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_ph2_2 ta_ph2 ba_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_ph2_3 ta_ph2 ba_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_ph2_4 ta_ph2 ba_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_ph2_5 ta_ph2 ba_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_ph2_6 ta_ph2 ba_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_ph2_7 ta_ph2 ba_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_ph2_8 ta_ph2 ba_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_ph2_9 ta_ph2 ba_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_ph2_10 ta_ph2 ba_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_ph2_11 ta_ph2 ba_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_ph2_12 ta_ph2 ba_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_ph2_13 ta_ph2 ba_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_ph2_14 ta_ph2 ba_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph2_1 ta_ph2 da_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph2_2 ta_ph2 da_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph2_3 ta_ph2 da_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph2_4 ta_ph2 da_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph2_5 ta_ph2 da_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph2_6 ta_ph2 da_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph2_7 ta_ph2 da_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph2_8 ta_ph2 da_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph2_9 ta_ph2 da_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph2_10 ta_ph2 da_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph2_11 ta_ph2 da_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph2_12 ta_ph2 da_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph2_13 ta_ph2 da_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph2_14 ta_ph2 da_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xstia_ph2 ta_ph2 sp_ph2 p2_ph2 p2b_ph2 vdd_ph2 0 tgate_2
xstva_ph2 ta_ph2 vcm_ph2 p1_ph2 p1b_ph2 vdd_ph2 0 tgate_2
* first integrator output
rina_ph2 ina_ph2 vcm_ph2 1k
xsbia_ph2 ba_ph2 ina_ph2 p1_ph2 p1b_ph2 vdd_ph2 0 tgate_2
xsdra_ph2 da_ph2 refp_ph2 p2_ph2 p2b_ph2 vdd_ph2 0 tgate_2
xsdva_ph2 da_ph2 vcm_ph2 p1_ph2 p1b_ph2 vdd_ph2 0 tgate_2
* quantizer, seven comparator input gates of about 15 fF
cqa_ph2 on_ph2 0 105f

xcfb_ph2_1 sn_ph2 op_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfb_ph2_2 sn_ph2 op_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfb_ph2_3 sn_ph2 op_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfb_ph2_4 sn_ph2 op_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfb_ph2_5 sn_ph2 op_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfb_ph2_6 sn_ph2 op_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfb_ph2_7 sn_ph2 op_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
rdcb_ph2 sn_ph2 vcm_ph2 1g
xsrfb_ph2 sn_ph2 op_ph2 rs_ph2 rsb_ph2 vdd_ph2 0 tgate_1
xsrvb_ph2 sn_ph2 vcm_ph2 rs_ph2 rsb_ph2 vdd_ph2 0 tgate_1
xcsb_ph2_1 tb_ph2 bb_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_ph2_2 tb_ph2 bb_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_ph2_3 tb_ph2 bb_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_ph2_4 tb_ph2 bb_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_ph2_5 tb_ph2 bb_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_ph2_6 tb_ph2 bb_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_ph2_7 tb_ph2 bb_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_ph2_8 tb_ph2 bb_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_ph2_9 tb_ph2 bb_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_ph2_10 tb_ph2 bb_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_ph2_11 tb_ph2 bb_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_ph2_12 tb_ph2 bb_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_ph2_13 tb_ph2 bb_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_ph2_14 tb_ph2 bb_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph2_1 tb_ph2 db_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph2_2 tb_ph2 db_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph2_3 tb_ph2 db_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph2_4 tb_ph2 db_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph2_5 tb_ph2 db_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph2_6 tb_ph2 db_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph2_7 tb_ph2 db_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph2_8 tb_ph2 db_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph2_9 tb_ph2 db_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph2_10 tb_ph2 db_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph2_11 tb_ph2 db_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph2_12 tb_ph2 db_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph2_13 tb_ph2 db_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph2_14 tb_ph2 db_ph2 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xstib_ph2 tb_ph2 sn_ph2 p2_ph2 p2b_ph2 vdd_ph2 0 tgate_2
xstvb_ph2 tb_ph2 vcm_ph2 p1_ph2 p1b_ph2 vdd_ph2 0 tgate_2
rinb_ph2 inb_ph2 vcm_ph2 1k
xsbib_ph2 bb_ph2 inb_ph2 p1_ph2 p1b_ph2 vdd_ph2 0 tgate_2
xsdrb_ph2 db_ph2 refn_ph2 p2_ph2 p2b_ph2 vdd_ph2 0 tgate_2
xsdvb_ph2 db_ph2 vcm_ph2 p1_ph2 p1b_ph2 vdd_ph2 0 tgate_2
cqb_ph2 op_ph2 0 105f
xsbs_ph2 ba_ph2 bb_ph2 p2_ph2 p2b_ph2 vdd_ph2 0 tgate_2

* wire loads
cwas_ph2 sp_ph2 0 10f
cwat_ph2 ta_ph2 0 10f
cwab_ph2 ba_ph2 0 20f
cwad_ph2 da_ph2 0 20f
cwao_ph2 on_ph2 0 10f
cwbs_ph2 sn_ph2 0 10f
cwbt_ph2 tb_ph2 0 10f
cwbb_ph2 bb_ph2 0 20f
cwbd_ph2 db_ph2 0 20f
cwbo_ph2 op_ph2 0 10f

* hold phase
vdd_ph1 vdd_ph1 0 {vdd}
vp1_ph1 p1_ph1 0 {vdd}
vp1b_ph1 p1b_ph1 0 0
vp2_ph1 p2_ph1 0 0
vp2b_ph1 p2b_ph1 0 {vdd}
vrs_ph1 rs_ph1 0 0
vrsb_ph1 rsb_ph1 0 {vdd}
vcm_ph1 cmsrc_ph1 0 0.9
rcm_ph1 cmsrc_ph1 vcm_ph1 500
vrp_ph1 rpsrc_ph1 0 1.3
rrp_ph1 rpsrc_ph1 refp_ph1 500
vrn_ph1 rnsrc_ph1 0 0.5
rrn_ph1 rnsrc_ph1 refn_ph1 500
vib_ph1 ibsrc_ph1 0 10
rib_ph1 ibsrc_ph1 ibn_ph1 10meg

xdut_ph1 sp_ph1 sn_ph1 dp_ph1 dn_ph1 cmc_ph1 vb_ph1 ibn_ph1 vdd_ph1 0 ota2
vpp_ph1 dp_ph1 op_ph1 dc 0 ac 0
vpn_ph1 dn_ph1 on_ph1 dc 0 ac 0
ipp_ph1 0 op_ph1 dc 0 ac 0
ipn_ph1 0 on_ph1 dc 0 ac 0

xcmfb_ph1 op_ph1 on_ph1 vcm_ph1 vb_ph1 cmc_ph1 p1_ph1 p1b_ph1 p2_ph1 p2b_ph1 vdd_ph1 0 cmfb
ecp_ph1 lsp_ph1 op_ph1 vb_ph1 vcm_ph1 1
ecn_ph1 lsn_ph1 on_ph1 vb_ph1 vcm_ph1 1
rcp_ph1 lsp_ph1 cmc_ph1 1g
rcn_ph1 lsn_ph1 cmc_ph1 1g

xcfa_ph1_1 sp_ph1 on_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfa_ph1_2 sp_ph1 on_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfa_ph1_3 sp_ph1 on_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfa_ph1_4 sp_ph1 on_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfa_ph1_5 sp_ph1 on_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfa_ph1_6 sp_ph1 on_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfa_ph1_7 sp_ph1 on_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
rdca_ph1 sp_ph1 vcm_ph1 1g
xsrfa_ph1 sp_ph1 on_ph1 rs_ph1 rsb_ph1 vdd_ph1 0 tgate_1
xsrva_ph1 sp_ph1 vcm_ph1 rs_ph1 rsb_ph1 vdd_ph1 0 tgate_1
xcsa_ph1_1 ta_ph1 ba_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_ph1_2 ta_ph1 ba_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_ph1_3 ta_ph1 ba_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_ph1_4 ta_ph1 ba_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_ph1_5 ta_ph1 ba_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_ph1_6 ta_ph1 ba_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_ph1_7 ta_ph1 ba_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_ph1_8 ta_ph1 ba_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_ph1_9 ta_ph1 ba_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_ph1_10 ta_ph1 ba_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_ph1_11 ta_ph1 ba_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_ph1_12 ta_ph1 ba_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_ph1_13 ta_ph1 ba_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_ph1_14 ta_ph1 ba_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph1_1 ta_ph1 da_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph1_2 ta_ph1 da_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph1_3 ta_ph1 da_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph1_4 ta_ph1 da_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph1_5 ta_ph1 da_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph1_6 ta_ph1 da_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph1_7 ta_ph1 da_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph1_8 ta_ph1 da_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph1_9 ta_ph1 da_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph1_10 ta_ph1 da_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph1_11 ta_ph1 da_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph1_12 ta_ph1 da_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph1_13 ta_ph1 da_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_ph1_14 ta_ph1 da_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xstia_ph1 ta_ph1 sp_ph1 p2_ph1 p2b_ph1 vdd_ph1 0 tgate_2
xstva_ph1 ta_ph1 vcm_ph1 p1_ph1 p1b_ph1 vdd_ph1 0 tgate_2
rina_ph1 ina_ph1 vcm_ph1 1k
xsbia_ph1 ba_ph1 ina_ph1 p1_ph1 p1b_ph1 vdd_ph1 0 tgate_2
xsdra_ph1 da_ph1 refp_ph1 p2_ph1 p2b_ph1 vdd_ph1 0 tgate_2
xsdva_ph1 da_ph1 vcm_ph1 p1_ph1 p1b_ph1 vdd_ph1 0 tgate_2
cqa_ph1 on_ph1 0 105f

xcfb_ph1_1 sn_ph1 op_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfb_ph1_2 sn_ph1 op_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfb_ph1_3 sn_ph1 op_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfb_ph1_4 sn_ph1 op_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfb_ph1_5 sn_ph1 op_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfb_ph1_6 sn_ph1 op_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfb_ph1_7 sn_ph1 op_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
rdcb_ph1 sn_ph1 vcm_ph1 1g
xsrfb_ph1 sn_ph1 op_ph1 rs_ph1 rsb_ph1 vdd_ph1 0 tgate_1
xsrvb_ph1 sn_ph1 vcm_ph1 rs_ph1 rsb_ph1 vdd_ph1 0 tgate_1
xcsb_ph1_1 tb_ph1 bb_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_ph1_2 tb_ph1 bb_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_ph1_3 tb_ph1 bb_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_ph1_4 tb_ph1 bb_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_ph1_5 tb_ph1 bb_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_ph1_6 tb_ph1 bb_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_ph1_7 tb_ph1 bb_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_ph1_8 tb_ph1 bb_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_ph1_9 tb_ph1 bb_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_ph1_10 tb_ph1 bb_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_ph1_11 tb_ph1 bb_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_ph1_12 tb_ph1 bb_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_ph1_13 tb_ph1 bb_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_ph1_14 tb_ph1 bb_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph1_1 tb_ph1 db_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph1_2 tb_ph1 db_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph1_3 tb_ph1 db_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph1_4 tb_ph1 db_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph1_5 tb_ph1 db_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph1_6 tb_ph1 db_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph1_7 tb_ph1 db_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph1_8 tb_ph1 db_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph1_9 tb_ph1 db_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph1_10 tb_ph1 db_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph1_11 tb_ph1 db_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph1_12 tb_ph1 db_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph1_13 tb_ph1 db_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_ph1_14 tb_ph1 db_ph1 sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xstib_ph1 tb_ph1 sn_ph1 p2_ph1 p2b_ph1 vdd_ph1 0 tgate_2
xstvb_ph1 tb_ph1 vcm_ph1 p1_ph1 p1b_ph1 vdd_ph1 0 tgate_2
rinb_ph1 inb_ph1 vcm_ph1 1k
xsbib_ph1 bb_ph1 inb_ph1 p1_ph1 p1b_ph1 vdd_ph1 0 tgate_2
xsdrb_ph1 db_ph1 refn_ph1 p2_ph1 p2b_ph1 vdd_ph1 0 tgate_2
xsdvb_ph1 db_ph1 vcm_ph1 p1_ph1 p1b_ph1 vdd_ph1 0 tgate_2
cqb_ph1 op_ph1 0 105f
xsbs_ph1 ba_ph1 bb_ph1 p2_ph1 p2b_ph1 vdd_ph1 0 tgate_2

* wire loads
cwas_ph1 sp_ph1 0 10f
cwat_ph1 ta_ph1 0 10f
cwab_ph1 ba_ph1 0 20f
cwad_ph1 da_ph1 0 20f
cwao_ph1 on_ph1 0 10f
cwbs_ph1 sn_ph1 0 10f
cwbt_ph1 tb_ph1 0 10f
cwbb_ph1 bb_ph1 0 20f
cwbd_ph1 db_ph1 0 20f
cwbo_ph1 op_ph1 0 10f

* reset
vdd_rst vdd_rst 0 {vdd}
vp1_rst p1_rst 0 {vdd}
vp1b_rst p1b_rst 0 0
vp2_rst p2_rst 0 0
vp2b_rst p2b_rst 0 {vdd}
vrs_rst rs_rst 0 {vdd}
vrsb_rst rsb_rst 0 0
vcm_rst cmsrc_rst 0 0.9
rcm_rst cmsrc_rst vcm_rst 500
vrp_rst rpsrc_rst 0 1.3
rrp_rst rpsrc_rst refp_rst 500
vrn_rst rnsrc_rst 0 0.5
rrn_rst rnsrc_rst refn_rst 500
vib_rst ibsrc_rst 0 10
rib_rst ibsrc_rst ibn_rst 10meg

xdut_rst sp_rst sn_rst dp_rst dn_rst cmc_rst vb_rst ibn_rst vdd_rst 0 ota2
vpp_rst dp_rst op_rst dc 0 ac 0
vpn_rst dn_rst on_rst dc 0 ac 0
ipp_rst 0 op_rst dc 0 ac 0
ipn_rst 0 on_rst dc 0 ac 0

xcmfb_rst op_rst on_rst vcm_rst vb_rst cmc_rst p1_rst p1b_rst p2_rst p2b_rst vdd_rst 0 cmfb
ecp_rst lsp_rst op_rst vb_rst vcm_rst 1
ecn_rst lsn_rst on_rst vb_rst vcm_rst 1
rcp_rst lsp_rst cmc_rst 1g
rcn_rst lsn_rst cmc_rst 1g

xcfa_rst_1 sp_rst on_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfa_rst_2 sp_rst on_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfa_rst_3 sp_rst on_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfa_rst_4 sp_rst on_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfa_rst_5 sp_rst on_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfa_rst_6 sp_rst on_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfa_rst_7 sp_rst on_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
rdca_rst sp_rst vcm_rst 1g
xsrfa_rst sp_rst on_rst rs_rst rsb_rst vdd_rst 0 tgate_1
xsrva_rst sp_rst vcm_rst rs_rst rsb_rst vdd_rst 0 tgate_1
xcsa_rst_1 ta_rst ba_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_rst_2 ta_rst ba_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_rst_3 ta_rst ba_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_rst_4 ta_rst ba_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_rst_5 ta_rst ba_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_rst_6 ta_rst ba_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_rst_7 ta_rst ba_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_rst_8 ta_rst ba_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_rst_9 ta_rst ba_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_rst_10 ta_rst ba_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_rst_11 ta_rst ba_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_rst_12 ta_rst ba_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_rst_13 ta_rst ba_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsa_rst_14 ta_rst ba_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_rst_1 ta_rst da_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_rst_2 ta_rst da_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_rst_3 ta_rst da_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_rst_4 ta_rst da_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_rst_5 ta_rst da_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_rst_6 ta_rst da_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_rst_7 ta_rst da_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_rst_8 ta_rst da_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_rst_9 ta_rst da_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_rst_10 ta_rst da_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_rst_11 ta_rst da_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_rst_12 ta_rst da_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_rst_13 ta_rst da_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcda_rst_14 ta_rst da_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xstia_rst ta_rst sp_rst p2_rst p2b_rst vdd_rst 0 tgate_2
xstva_rst ta_rst vcm_rst p1_rst p1b_rst vdd_rst 0 tgate_2
rina_rst ina_rst vcm_rst 1k
xsbia_rst ba_rst ina_rst p1_rst p1b_rst vdd_rst 0 tgate_2
xsdra_rst da_rst refp_rst p2_rst p2b_rst vdd_rst 0 tgate_2
xsdva_rst da_rst vcm_rst p1_rst p1b_rst vdd_rst 0 tgate_2
cqa_rst on_rst 0 105f

xcfb_rst_1 sn_rst op_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfb_rst_2 sn_rst op_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfb_rst_3 sn_rst op_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfb_rst_4 sn_rst op_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfb_rst_5 sn_rst op_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfb_rst_6 sn_rst op_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcfb_rst_7 sn_rst op_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
rdcb_rst sn_rst vcm_rst 1g
xsrfb_rst sn_rst op_rst rs_rst rsb_rst vdd_rst 0 tgate_1
xsrvb_rst sn_rst vcm_rst rs_rst rsb_rst vdd_rst 0 tgate_1
xcsb_rst_1 tb_rst bb_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_rst_2 tb_rst bb_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_rst_3 tb_rst bb_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_rst_4 tb_rst bb_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_rst_5 tb_rst bb_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_rst_6 tb_rst bb_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_rst_7 tb_rst bb_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_rst_8 tb_rst bb_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_rst_9 tb_rst bb_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_rst_10 tb_rst bb_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_rst_11 tb_rst bb_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_rst_12 tb_rst bb_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_rst_13 tb_rst bb_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcsb_rst_14 tb_rst bb_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_rst_1 tb_rst db_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_rst_2 tb_rst db_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_rst_3 tb_rst db_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_rst_4 tb_rst db_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_rst_5 tb_rst db_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_rst_6 tb_rst db_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_rst_7 tb_rst db_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_rst_8 tb_rst db_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_rst_9 tb_rst db_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_rst_10 tb_rst db_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_rst_11 tb_rst db_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_rst_12 tb_rst db_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_rst_13 tb_rst db_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xcdb_rst_14 tb_rst db_rst sky130_fd_pr__cap_mim_m3_1 w=3.5 l=3.5
xstib_rst tb_rst sn_rst p2_rst p2b_rst vdd_rst 0 tgate_2
xstvb_rst tb_rst vcm_rst p1_rst p1b_rst vdd_rst 0 tgate_2
rinb_rst inb_rst vcm_rst 1k
xsbib_rst bb_rst inb_rst p1_rst p1b_rst vdd_rst 0 tgate_2
xsdrb_rst db_rst refn_rst p2_rst p2b_rst vdd_rst 0 tgate_2
xsdvb_rst db_rst vcm_rst p1_rst p1b_rst vdd_rst 0 tgate_2
cqb_rst op_rst 0 105f
xsbs_rst ba_rst bb_rst p2_rst p2b_rst vdd_rst 0 tgate_2

* wire loads
cwas_rst sp_rst 0 10f
cwat_rst ta_rst 0 10f
cwab_rst ba_rst 0 20f
cwad_rst da_rst 0 20f
cwao_rst on_rst 0 10f
cwbs_rst sn_rst 0 10f
cwbt_rst tb_rst 0 10f
cwbb_rst bb_rst 0 20f
cwbd_rst db_rst 0 20f
cwbo_rst op_rst 0 10f

.control
set num_threads=1
save v(dp_ph2) v(dn_ph2) v(op_ph2) v(sp_ph2) v(sn_ph2) v(dp_ph1) v(op_ph1) v(dp_rst) v(op_rst) v(vb_ph2) v(cmc_ph2)
save vpp_ph2#branch vpp_ph1#branch vpp_rst#branch vdd_ph2#branch vib_ph2#branch
op
let idd_ua = (-i(vdd_ph2) - i(vib_ph2))*1e6
let out_cm = (v(dp_ph2) + v(dn_ph2))/2
echo "idd_ua = $&idd_ua"
echo "operating point: vb $&v(vb_ph2) cmc $&v(cmc_ph2) output common mode $&out_cm"

alter vpp_ph2 acmag=1
alter vpp_ph1 acmag=1
alter vpp_rst acmag=1
alter vpn_ph2 acmag=1
alter vpn_ph1 acmag=1
alter vpn_rst acmag=1
alter vpn_ph2 acphase=180
alter vpn_ph1 acphase=180
alter vpn_rst acphase=180
ac dec 20 1 1g
set pdv = $curplot
let a = (v(dp_ph2) - v(dn_ph2))/(v(sp_ph2) - v(sn_ph2))
let tv_ph2 = -v(dp_ph2)/v(op_ph2)
let tv_ph1 = -v(dp_ph1)/v(op_ph1)
let tv_rst = -v(dp_rst)/v(op_rst)

alter vpp_ph2 acmag=0
alter vpp_ph1 acmag=0
alter vpp_rst acmag=0
alter vpn_ph2 acmag=0
alter vpn_ph1 acmag=0
alter vpn_rst acmag=0
alter ipp_ph2 acmag=1
alter ipp_ph1 acmag=1
alter ipp_rst acmag=1
alter ipn_ph2 acmag=1
alter ipn_ph1 acmag=1
alter ipn_rst acmag=1
alter ipn_ph2 acphase=180
alter ipn_ph1 acphase=180
alter ipn_rst acphase=180
ac dec 20 1 1g
set pdi = $curplot
let ti_ph2 = -i(vpp_ph2)/(1 + i(vpp_ph2))
let ti_ph1 = -i(vpp_ph1)/(1 + i(vpp_ph1))
let ti_rst = -i(vpp_rst)/(1 + i(vpp_rst))

alter ipn_ph2 acphase=0
alter ipn_ph1 acphase=0
alter ipn_rst acphase=0
ac dec 20 1 1g
set pci = $curplot
let ti_ph2 = -i(vpp_ph2)/(1 + i(vpp_ph2))
let ti_ph1 = -i(vpp_ph1)/(1 + i(vpp_ph1))
let ti_rst = -i(vpp_rst)/(1 + i(vpp_rst))

alter ipp_ph2 acmag=0
alter ipp_ph1 acmag=0
alter ipp_rst acmag=0
alter ipn_ph2 acmag=0
alter ipn_ph1 acmag=0
alter ipn_rst acmag=0
alter vpp_ph2 acmag=1
alter vpp_ph1 acmag=1
alter vpp_rst acmag=1
alter vpn_ph2 acmag=1
alter vpn_ph1 acmag=1
alter vpn_rst acmag=1
alter vpn_ph2 acphase=0
alter vpn_ph1 acphase=0
alter vpn_rst acphase=0
ac dec 20 1 1g
let tv_ph2 = -v(dp_ph2)/v(op_ph2)
let tv_ph1 = -v(dp_ph1)/v(op_ph1)
let tv_rst = -v(dp_rst)/v(op_rst)

* loop gains by double injection, differential then common mode
let a_db = db({$pdv}.a)
let t_dm2 = ({$pdv}.tv_ph2*{$pdi}.ti_ph2 - 1)/({$pdv}.tv_ph2 + {$pdi}.ti_ph2 + 2)
let t_dm1 = ({$pdv}.tv_ph1*{$pdi}.ti_ph1 - 1)/({$pdv}.tv_ph1 + {$pdi}.ti_ph1 + 2)
let t_dmr = ({$pdv}.tv_rst*{$pdi}.ti_rst - 1)/({$pdv}.tv_rst + {$pdi}.ti_rst + 2)
let t_cm2 = (tv_ph2*{$pci}.ti_ph2 - 1)/(tv_ph2 + {$pci}.ti_ph2 + 2)
let t_cm1 = (tv_ph1*{$pci}.ti_ph1 - 1)/(tv_ph1 + {$pci}.ti_ph1 + 2)
let t_cmr = (tv_rst*{$pci}.ti_rst - 1)/(tv_rst + {$pci}.ti_rst + 2)
let m_dm2 = db(t_dm2)
let m_dm1 = db(t_dm1)
let m_dmr = db(t_dmr)
let m_cm2 = db(t_cm2)
let m_cm1 = db(t_cm1)
let m_cmr = db(t_cmr)
* margins from the principal phase, because the hold networks' 1 gohm bias paths can lift the continuous
* phase by a turn below 10 khz, as in ota1_ac. Folded into (-180, 180], a lag of 180 to 360 degrees reads as a negative margin
let q_dm2 = 180 + 180/pi*ph(t_dm2) - 360*(ph(t_dm2) gt 0)
let q_dm1 = 180 + 180/pi*ph(t_dm1) - 360*(ph(t_dm1) gt 0)
let q_dmr = 180 + 180/pi*ph(t_dmr) - 360*(ph(t_dmr) gt 0)
let q_cm2 = 180 + 180/pi*ph(t_cm2) - 360*(ph(t_cm2) gt 0)
let q_cm1 = 180 + 180/pi*ph(t_cm1) - 360*(ph(t_cm1) gt 0)
let q_cmr = 180 + 180/pi*ph(t_cmr) - 360*(ph(t_cmr) gt 0)

* a failed measure keeps its preset, so the presets gate the prints
* a loop whose gain stays below unity has no crossover and takes 999
let f_dm2 = 1e99
let f_dm1 = 1e99
let f_dmr = 1e99
let f_cm2 = 1e99
let f_cm1 = 1e99
let f_cmr = 1e99
let pm_dm2 = 1e99
let pm_dm1 = 1e99
let pm_dmr = 1e99
let pm_cm2 = 1e99
let pm_cm1 = 1e99
let pm_cmr = 1e99
foreach loop dm2 dm1 dmr cm2 cm1 cmr
  let peak = vecmax(m_$loop)
  if peak > 0
    meas ac f_$loop when m_$loop=0 fall=last > /dev/null
    meas ac pm_$loop find q_$loop when m_$loop=0 fall=last > /dev/null
  else
    let pm_$loop = 999
    let f_$loop = 0
  end
end
let dc_gain_db = a_db[0]
echo "dc_gain_db = $&dc_gain_db"
echo "networks: f_dm2 $&f_dm2 pm_dm2 $&pm_dm2 f_dm1 $&f_dm1 pm_dm1 $&pm_dm1 f_dmr $&f_dmr pm_dmr $&pm_dmr f_cm2 $&f_cm2 pm_cm2 $&pm_cm2 f_cm1 $&f_cm1 pm_cm1 $&pm_cm1 f_cmr $&f_cmr pm_cmr $&pm_cmr"
if f_dm2 < 1e98 & pm_dm2 < 999
  let ugf_mhz = f_dm2/1e6
  echo "ugf_mhz = $&ugf_mhz"
  echo "pm_deg = $&pm_dm2"
end
let cm_pm_deg = pm_cm2
if pm_cm1 < cm_pm_deg
  let cm_pm_deg = pm_cm1
end
if pm_cmr < cm_pm_deg
  let cm_pm_deg = pm_cmr
end
if pm_cm2 < 1e98 & pm_cm1 < 1e98 & pm_cmr < 1e98 & cm_pm_deg < 999
  echo "cm_pm_deg = $&cm_pm_deg"
end
let hold_pm_deg = pm_dm1
if pm_dmr < hold_pm_deg
  let hold_pm_deg = pm_dmr
end
if pm_dm1 < 1e98 & pm_dmr < 1e98 & hold_pm_deg < 999
  echo "hold_pm_deg = $&hold_pm_deg"
end
.endc
.end
