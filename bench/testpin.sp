Dablin test pin: each wired channel through the mux into a 10 Mohm tester
.include dut.spice

.option method=gear reltol=1e-4

* Supplies
vsup12 vdd12_src 0 pwl(0 0 2u {vdd})
rsup12 vdd12_src vdd12 0.2
vsup33 vdd33_src 0 pwl(0 0 2u {vdd33})
rsup33 vdd33_src vdd33 0.2

* RF ports idle
vrfin rfin_src 0 0
rrfin rfin_src rfin 50
rrfout rfout 0 50

* Tester
* Words for codes 0-5 and 7, then three that must idle the mux: code 6, then code 4 with
* the enable bit low and with a bad header, so a wrong selection would read vcas.
rtester tp 0 10meg
ctester tp 0 10p
rtck tck_src tck 50
rtdi tdi_src tdi 50
rtrst trst_src trst_n 50
vtrst trst_src 0 pwl(0n 0 19000n 0 19001n {vdd} 20000n {vdd} 20001n 0 20200n 0 20201n {vdd} 28000n {vdd} 28001n 0
+ 28200n 0 28201n {vdd} 36000n {vdd} 36001n 0 36200n 0 36201n {vdd} 44000n {vdd} 44001n 0 44200n 0
+ 44201n {vdd} 52000n {vdd} 52001n 0 52200n 0 52201n {vdd} 60000n {vdd} 60001n 0 60200n 0 60201n
+ {vdd} 68000n {vdd} 68001n 0 68200n 0 68201n {vdd} 76000n {vdd} 76001n 0 76200n 0 76201n {vdd}
+ 84000n {vdd} 84001n 0 84200n 0 84201n {vdd} 92000n {vdd} 92001n 0 92200n 0 92201n {vdd})
vtck tck_src 0 pwl(0n 0 20300n 0 20301n {vdd} 20350n {vdd} 20351n 0 20400n 0 20401n {vdd} 20450n {vdd} 20451n 0
+ 20500n 0 20501n {vdd} 20550n {vdd} 20551n 0 20600n 0 20601n {vdd} 20650n {vdd} 20651n 0 20700n 0
+ 20701n {vdd} 20750n {vdd} 20751n 0 20800n 0 20801n {vdd} 20850n {vdd} 20851n 0 20900n 0 20901n
+ {vdd} 20950n {vdd} 20951n 0 21000n 0 21001n {vdd} 21050n {vdd} 21051n 0 28300n 0 28301n {vdd}
+ 28350n {vdd} 28351n 0 28400n 0 28401n {vdd} 28450n {vdd} 28451n 0 28500n 0 28501n {vdd} 28550n
+ {vdd} 28551n 0 28600n 0 28601n {vdd} 28650n {vdd} 28651n 0 28700n 0 28701n {vdd} 28750n {vdd}
+ 28751n 0 28800n 0 28801n {vdd} 28850n {vdd} 28851n 0 28900n 0 28901n {vdd} 28950n {vdd} 28951n 0
+ 29000n 0 29001n {vdd} 29050n {vdd} 29051n 0 36300n 0 36301n {vdd} 36350n {vdd} 36351n 0 36400n 0
+ 36401n {vdd} 36450n {vdd} 36451n 0 36500n 0 36501n {vdd} 36550n {vdd} 36551n 0 36600n 0 36601n
+ {vdd} 36650n {vdd} 36651n 0 36700n 0 36701n {vdd} 36750n {vdd} 36751n 0 36800n 0 36801n {vdd}
+ 36850n {vdd} 36851n 0 36900n 0 36901n {vdd} 36950n {vdd} 36951n 0 37000n 0 37001n {vdd} 37050n
+ {vdd} 37051n 0 44300n 0 44301n {vdd} 44350n {vdd} 44351n 0 44400n 0 44401n {vdd} 44450n {vdd}
+ 44451n 0 44500n 0 44501n {vdd} 44550n {vdd} 44551n 0 44600n 0 44601n {vdd} 44650n {vdd} 44651n 0
+ 44700n 0 44701n {vdd} 44750n {vdd} 44751n 0 44800n 0 44801n {vdd} 44850n {vdd} 44851n 0 44900n 0
+ 44901n {vdd} 44950n {vdd} 44951n 0 45000n 0 45001n {vdd} 45050n {vdd} 45051n 0 52300n 0 52301n
+ {vdd} 52350n {vdd} 52351n 0 52400n 0 52401n {vdd} 52450n {vdd} 52451n 0 52500n 0 52501n {vdd}
+ 52550n {vdd} 52551n 0 52600n 0 52601n {vdd} 52650n {vdd} 52651n 0 52700n 0 52701n {vdd} 52750n
+ {vdd} 52751n 0 52800n 0 52801n {vdd} 52850n {vdd} 52851n 0 52900n 0 52901n {vdd} 52950n {vdd}
+ 52951n 0 53000n 0 53001n {vdd} 53050n {vdd} 53051n 0 60300n 0 60301n {vdd} 60350n {vdd} 60351n 0
+ 60400n 0 60401n {vdd} 60450n {vdd} 60451n 0 60500n 0 60501n {vdd} 60550n {vdd} 60551n 0 60600n 0
+ 60601n {vdd} 60650n {vdd} 60651n 0 60700n 0 60701n {vdd} 60750n {vdd} 60751n 0 60800n 0 60801n
+ {vdd} 60850n {vdd} 60851n 0 60900n 0 60901n {vdd} 60950n {vdd} 60951n 0 61000n 0 61001n {vdd}
+ 61050n {vdd} 61051n 0 68300n 0 68301n {vdd} 68350n {vdd} 68351n 0 68400n 0 68401n {vdd} 68450n
+ {vdd} 68451n 0 68500n 0 68501n {vdd} 68550n {vdd} 68551n 0 68600n 0 68601n {vdd} 68650n {vdd}
+ 68651n 0 68700n 0 68701n {vdd} 68750n {vdd} 68751n 0 68800n 0 68801n {vdd} 68850n {vdd} 68851n 0
+ 68900n 0 68901n {vdd} 68950n {vdd} 68951n 0 69000n 0 69001n {vdd} 69050n {vdd} 69051n 0 76300n 0
+ 76301n {vdd} 76350n {vdd} 76351n 0 76400n 0 76401n {vdd} 76450n {vdd} 76451n 0 76500n 0 76501n
+ {vdd} 76550n {vdd} 76551n 0 76600n 0 76601n {vdd} 76650n {vdd} 76651n 0 76700n 0 76701n {vdd}
+ 76750n {vdd} 76751n 0 76800n 0 76801n {vdd} 76850n {vdd} 76851n 0 76900n 0 76901n {vdd} 76950n
+ {vdd} 76951n 0 77000n 0 77001n {vdd} 77050n {vdd} 77051n 0 84300n 0 84301n {vdd} 84350n {vdd}
+ 84351n 0 84400n 0 84401n {vdd} 84450n {vdd} 84451n 0 84500n 0 84501n {vdd} 84550n {vdd} 84551n 0
+ 84600n 0 84601n {vdd} 84650n {vdd} 84651n 0 84700n 0 84701n {vdd} 84750n {vdd} 84751n 0 84800n 0
+ 84801n {vdd} 84850n {vdd} 84851n 0 84900n 0 84901n {vdd} 84950n {vdd} 84951n 0 85000n 0 85001n
+ {vdd} 85050n {vdd} 85051n 0 92300n 0 92301n {vdd} 92350n {vdd} 92351n 0 92400n 0 92401n {vdd}
+ 92450n {vdd} 92451n 0 92500n 0 92501n {vdd} 92550n {vdd} 92551n 0 92600n 0 92601n {vdd} 92650n
+ {vdd} 92651n 0 92700n 0 92701n {vdd} 92750n {vdd} 92751n 0 92800n 0 92801n {vdd} 92850n {vdd}
+ 92851n 0 92900n 0 92901n {vdd} 92950n {vdd} 92951n 0 93000n 0 93001n {vdd} 93050n {vdd} 93051n
+ 0)
vtdi tdi_src 0 pwl(0n 0 20350n 0 20351n {vdd} 20750n {vdd} 20751n 0 28350n 0 28351n {vdd} 28750n {vdd} 28751n 0
+ 28950n 0 28951n {vdd} 36250n {vdd} 36251n 0 36350n 0 36351n {vdd} 36750n {vdd} 36751n 0 36850n 0
+ 36851n {vdd} 36950n {vdd} 36951n 0 44350n 0 44351n {vdd} 44750n {vdd} 44751n 0 44850n 0 44851n
+ {vdd} 52250n {vdd} 52251n 0 52350n 0 52351n {vdd} 52850n {vdd} 52851n 0 60350n 0 60351n {vdd}
+ 60850n {vdd} 60851n 0 60950n 0 60951n {vdd} 68250n {vdd} 68251n 0 68350n 0 68351n {vdd} 76250n
+ {vdd} 76251n 0 76350n 0 76351n {vdd} 76950n {vdd} 76951n 0 84350n 0 84351n {vdd} 84650n {vdd}
+ 84651n 0 84750n 0 84751n {vdd} 84850n {vdd} 84851n 0 92350n 0 92351n {vdd} 92450n {vdd} 92451n 0
+ 92550n 0 92551n {vdd} 92850n {vdd} 92851n 0)

.control
set num_threads=1
save v(tp) v(xdut.vg1) v(xdut.vg2) v(xdut.vs1) v(xdut.vs2) v(xdut.vcas) v(xdut.vcal) v(xdut.sel6) v(xdut.xmux.rail)
tran 10n 100u 0 20n

* Nodes with the mux idle
meas tran node_vg1 avg v(xdut.vg1) from=1.8e-05 to=1.95e-05
meas tran node_vg2 avg v(xdut.vg2) from=1.8e-05 to=1.95e-05
meas tran node_vs1 avg v(xdut.vs1) from=1.8e-05 to=1.95e-05
meas tran node_vs2 avg v(xdut.vs2) from=1.8e-05 to=1.95e-05
meas tran node_vcas avg v(xdut.vcas) from=1.8e-05 to=1.95e-05
meas tran node_vcal avg v(xdut.vcal) from=1.8e-05 to=1.95e-05

* Test pin, one word each
meas tran tp_vg1 avg v(tp) from=2.65e-05 to=2.75e-05
meas tran tp_vg2 avg v(tp) from=3.45e-05 to=3.55e-05
meas tran tp_vs1 avg v(tp) from=4.25e-05 to=4.35e-05
meas tran tp_vs2 avg v(tp) from=5.05e-05 to=5.15e-05
meas tran tp_vcas avg v(tp) from=5.85e-05 to=5.95e-05
meas tran tp_vss avg v(tp) from=6.65e-05 to=6.75e-05
meas tran tp_vcal avg v(tp) from=7.45e-05 to=7.55e-05
meas tran tp_code6 avg v(tp) from=8.25e-05 to=8.35e-05
meas tran tp_noenable avg v(tp) from=9.05e-05 to=9.15e-05
meas tran tp_header avg v(tp) from=9.85e-05 to=9.95e-05
meas tran sel6_max_v max v(xdut.sel6) from=5u to=100u
meas tran gate_rail_v max v(xdut.xmux.rail) from=5u to=100u

* Errors
let err_vg1_mv = 1000*abs(tp_vg1 - node_vg1)
let err_vg2_mv = 1000*abs(tp_vg2 - node_vg2)
let err_vs1_mv = 1000*abs(tp_vs1 - node_vs1)
let err_vs2_mv = 1000*abs(tp_vs2 - node_vs2)
let err_vcas_mv = 1000*abs(tp_vcas - node_vcas)
let err_vss_mv = 1000*abs(tp_vss)
let err_vcal_mv = 1000*abs(tp_vcal - node_vcal)
let error_mv = err_vg1_mv
let error_mv = (error_mv + err_vg2_mv + abs(error_mv - err_vg2_mv))/2
let error_mv = (error_mv + err_vs1_mv + abs(error_mv - err_vs1_mv))/2
let error_mv = (error_mv + err_vs2_mv + abs(error_mv - err_vs2_mv))/2
let error_mv = (error_mv + err_vcas_mv + abs(error_mv - err_vcas_mv))/2
let error_mv = (error_mv + err_vss_mv + abs(error_mv - err_vss_mv))/2
let error_mv = (error_mv + err_vcal_mv + abs(error_mv - err_vcal_mv))/2
let idle_code6_mv = 1000*abs(tp_code6)
let idle_noenable_mv = 1000*abs(tp_noenable)
let idle_header_mv = 1000*abs(tp_header)
print err_vg1_mv err_vg2_mv err_vs1_mv err_vs2_mv err_vcas_mv err_vss_mv err_vcal_mv error_mv
print idle_code6_mv idle_noenable_mv idle_header_mv sel6_max_v gate_rail_v
.endc
.end
