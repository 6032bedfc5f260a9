* peakdet transient: detection error, droop, attack and ripple
.param vdd=1.2 dark=0.63
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerRES.lib res_typ
.lib /opt/pdk/ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib cap_typ
.include ../../build/netlist/bias.spice
.include ../../build/netlist/peakdet.spice
.include ../../build/netlist/ota5t.spice
.options method=gear reltol=1e-4

vdd vdd 0 {vdd}
ibias vdd nb 100u
rbias vdd nb 1meg
xbias nb vbn vbp vdd 0 bias

* sig: dark level minus the excursion, 300 Ohm source
* steps of 100, 250 and 150 mV, then PRBS7 (x^7 + x^6 + 1) of 150 mV from 800 ns
vdark sd 0 {dark}
vexc se sd pwl(
+ 0n 0 100n 0 100.15n -0.1 250n -0.1 250.15n 0 400n 0
+ 400.15n -0.25 500n -0.25 500.15n 0 650n 0 650.15n -0.15 800n -0.15
+ 800.15n 0 806n 0 806.15n -0.15 807n -0.15 807.15n 0 812n 0
+ 812.15n -0.15 814n -0.15 814.15n 0 818n 0 818.15n -0.15 819n -0.15
+ 819.15n 0 820n 0 820.15n -0.15 821n -0.15 821.15n 0 824n 0
+ 824.15n -0.15 828n -0.15 828.15n 0 830n 0 830.15n -0.15 831n -0.15
+ 831.15n 0 834n 0 834.15n -0.15 835n -0.15 835.15n 0 836n 0
+ 836.15n -0.15 838n -0.15 838.15n 0 840n 0 840.15n -0.15 843n -0.15
+ 843.15n 0 844n 0 844.15n -0.15 845n -0.15 845.15n 0 846n 0
+ 846.15n -0.15 847n -0.15 847.15n 0 849n 0 849.15n -0.15 854n -0.15
+ 854.15n 0 855n 0 855.15n -0.15 856n -0.15 856.15n 0 860n 0
+ 860.15n -0.15 863n -0.15 863.15n 0 866n 0 866.15n -0.15 867n -0.15
+ 867.15n 0 869n 0 869.15n -0.15 870n -0.15 870.15n 0 872n 0
+ 872.15n -0.15 874n -0.15 874.15n 0 875n 0 875.15n -0.15 877n -0.15
+ 877.15n 0 878n 0 878.15n -0.15 879n -0.15 879.15n 0 880n 0
+ 880.15n -0.15 882n -0.15 882.15n 0 883n 0 883.15n -0.15 887n -0.15
+ 887.15n 0 888n 0 888.15n -0.15 890n -0.15 890.15n 0 893n 0
+ 893.15n -0.15 895n -0.15 895.15n 0 896n 0 896.15n -0.15 897n -0.15
+ 897.15n 0 899n 0 899.15n -0.15 900n -0.15 900.15n 0 901n 0
+ 901.15n -0.15 904n -0.15 904.15n 0 905n 0 905.15n -0.15 908n -0.15
+ 908.15n 0 910n 0 910.15n -0.15 912n -0.15 912.15n 0 914n 0
+ 914.15n -0.15 915n -0.15 915.15n 0 916n 0 916.15n -0.15 917n -0.15
+ 917.15n 0 918n 0 918.15n -0.15 919n -0.15 919.15n 0 920n 0
+ 920.15n -0.15 927n -0.15 927.15n 0 933n 0 933.15n -0.15 934n -0.15
+ 934.15n 0 939n 0 939.15n -0.15 941n -0.15 941.15n 0 945n 0
+ 945.15n -0.15 946n -0.15 946.15n 0 947n 0 947.15n -0.15 948n -0.15
+ 948.15n 0 951n 0 951.15n -0.15 955n -0.15 955.15n 0 957n 0
+ 957.15n -0.15 958n -0.15 958.15n 0 961n 0 961.15n -0.15 962n -0.15
+ 962.15n 0 963n 0 963.15n -0.15 965n -0.15 965.15n 0 967n 0
+ 967.15n -0.15 970n -0.15 970.15n 0 971n 0 971.15n -0.15 972n -0.15
+ 972.15n 0 973n 0 973.15n -0.15 974n -0.15 974.15n 0 976n 0
+ 976.15n -0.15 981n -0.15 981.15n 0 982n 0 982.15n -0.15 983n -0.15
+ 983.15n 0 987n 0 987.15n -0.15 990n -0.15 990.15n 0 993n 0
+ 993.15n -0.15 994n -0.15 994.15n 0 996n 0 996.15n -0.15 997n -0.15
+ 997.15n 0 999n 0 999.15n -0.15 1001n -0.15 1001.15n 0 1002n 0
+ 1002.15n -0.15 1004n -0.15 1004.15n 0 1005n 0 1005.15n -0.15 1006n -0.15
+ 1006.15n 0 1007n 0 1007.15n -0.15 1009n -0.15 1009.15n 0 1010n 0
+ 1010.15n -0.15 1014n -0.15 1014.15n 0 1015n 0 1015.15n -0.15 1017n -0.15
+ 1017.15n 0 1020n 0 1020.15n -0.15 1022n -0.15 1022.15n 0 1023n 0
+ 1023.15n -0.15 1024n -0.15 1024.15n 0 1026n 0 1026.15n -0.15 1027n -0.15
+ 1027.15n 0 1028n 0 1028.15n -0.15 1031n -0.15 1031.15n 0 1032n 0
+ 1032.15n -0.15 1035n -0.15 1035.15n 0 1037n 0 1037.15n -0.15 1039n -0.15
+ 1039.15n 0 1041n 0 1041.15n -0.15 1042n -0.15 1042.15n 0 1043n 0
+ 1043.15n -0.15 1044n -0.15 1044.15n 0 1045n 0 1045.15n -0.15 1046n -0.15
+ 1046.15n 0 1047n 0 1047.15n -0.15 1054n -0.15 1054.15n 0 1060n 0
+ 1060.15n -0.15 1061n -0.15 1061.15n 0 1066n 0 1066.15n -0.15 1068n -0.15
+ 1068.15n 0 1072n 0 1072.15n -0.15 1073n -0.15 1073.15n 0 1074n 0
+ 1074.15n -0.15 1075n -0.15 1075.15n 0 1078n 0 1078.15n -0.15 1082n -0.15
+ 1082.15n 0 1084n 0 1084.15n -0.15 1085n -0.15 1085.15n 0 1088n 0
+ 1088.15n -0.15 1089n -0.15 1089.15n 0 1090n 0 1090.15n -0.15 1092n -0.15
+ 1092.15n 0 1094n 0 1094.15n -0.15 1097n -0.15 1097.15n 0 1098n 0
+ 1098.15n -0.15 1099n -0.15 1099.15n 0 1100n 0 1100.15n -0.15 1101n -0.15
+ 1101.15n 0 1103n 0 1103.15n -0.15 1108n -0.15 1108.15n 0 1109n 0
+ 1109.15n -0.15 1110n -0.15 1110.15n 0 1114n 0 1114.15n -0.15 1117n -0.15
+ 1117.15n 0 1120n 0 1120.15n -0.15 1121n -0.15 1121.15n 0 1123n 0
+ 1123.15n -0.15 1124n -0.15 1124.15n 0 1126n 0 1126.15n -0.15 1128n -0.15
+ 1128.15n 0 1129n 0 1129.15n -0.15 1131n -0.15 1131.15n 0 1132n 0
+ 1132.15n -0.15 1133n -0.15 1133.15n 0 1134n 0 1134.15n -0.15 1136n -0.15
+ 1136.15n 0 1137n 0 1137.15n -0.15 1141n -0.15 1141.15n 0 1142n 0
+ 1142.15n -0.15 1144n -0.15 1144.15n 0 1147n 0 1147.15n -0.15 1149n -0.15
+ 1149.15n 0 1150n 0 1150.15n -0.15 1151n -0.15 1151.15n 0 1153n 0
+ 1153.15n -0.15 1154n -0.15 1154.15n 0 1155n 0 1155.15n -0.15 1158n -0.15
+ 1158.15n 0 1159n 0 1159.15n -0.15 1162n -0.15 1162.15n 0 1164n 0
+ 1164.15n -0.15 1166n -0.15 1166.15n 0 1168n 0 1168.15n -0.15 1169n -0.15
+ 1169.15n 0 1170n 0 1170.15n -0.15 1171n -0.15 1171.15n 0 1172n 0
+ 1172.15n -0.15 1173n -0.15 1173.15n 0 1174n 0 1174.15n -0.15 1181n -0.15
+ 1181.15n 0 1187n 0 1187.15n -0.15 1188n -0.15 1188.15n 0 1193n 0
+ 1193.15n -0.15 1195n -0.15 1195.15n 0 1199n 0 1199.15n -0.15 1200n -0.15
+ 1200.15n 0 1201n 0 1201.15n -0.15 1202n -0.15 1202.15n 0 1205n 0
+ 1205.15n -0.15 1209n -0.15 1209.15n 0 1211n 0 1211.15n -0.15 1212n -0.15
+ 1212.15n 0 1215n 0 1215.15n -0.15 1216n -0.15 1216.15n 0 1217n 0
+ 1217.15n -0.15 1219n -0.15 1219.15n 0 1221n 0 1221.15n -0.15 1224n -0.15
+ 1224.15n 0 1225n 0 1225.15n -0.15 1226n -0.15 1226.15n 0 1227n 0
+ 1227.15n -0.15 1228n -0.15 1228.15n 0 1230n 0 1230.15n -0.15 1235n -0.15
+ 1235.15n 0 1236n 0 1236.15n -0.15 1237n -0.15 1237.15n 0 1241n 0
+ 1241.15n -0.15 1244n -0.15 1244.15n 0 1247n 0 1247.15n -0.15 1248n -0.15
+ 1248.15n 0 1250n 0 1250.15n -0.15 1251n -0.15 1251.15n 0 1253n 0
+ 1253.15n -0.15 1255n -0.15 1255.15n 0 1256n 0 1256.15n -0.15 1258n -0.15
+ 1258.15n 0 1259n 0 1259.15n -0.15 1260n -0.15 1260.15n 0 1261n 0
+ 1261.15n -0.15 1263n -0.15 1263.15n 0 1264n 0 1264.15n -0.15 1268n -0.15
+ 1268.15n 0 1269n 0 1269.15n -0.15 1271n -0.15 1271.15n 0 1274n 0
+ 1274.15n -0.15 1276n -0.15 1276.15n 0 1277n 0 1277.15n -0.15 1278n -0.15
+ 1278.15n 0 1280n 0 1280.15n -0.15 1281n -0.15 1281.15n 0 1282n 0
+ 1282.15n -0.15 1285n -0.15 1285.15n 0 1286n 0 1286.15n -0.15 1289n -0.15
+ 1289.15n 0 1291n 0 1291.15n -0.15 1293n -0.15 1293.15n 0 1295n 0
+ 1295.15n -0.15 1296n -0.15 1296.15n 0 1297n 0 1297.15n -0.15 1298n -0.15
+ 1298.15n 0 1299n 0 1299.15n -0.15
+ )
rsig se sig 300

xpd sig pk vbn vbp vdd 0 peakdet

* next stage: OTA input, the other side at a threshold-like level
vthr thr 0 0.55
rthr thr inn 10k
xota pk inn vc vbn vdd 0 ota5t
xcl vc 0 cap_cmim w=188e-6 l=188e-6 m=1

.control
set num_threads=1
save v(pk) v(sig)
tran 10p 1300n 0 10p

let pk_dark = -1
let pk_100 = -1
let pk_250 = -1
let pk_150 = -1
let pk_prbs = -1
let pk_max = -1
let pk_min = -1
let run_max = -1
let run_min = -1
let t_rec = -1
let t_att = -1
meas tran pk_dark avg v(pk) from=80n to=100n
meas tran pk_100 avg v(pk) from=230n to=250n
meas tran pk_250 avg v(pk) from=480n to=500n
meas tran pk_150 avg v(pk) from=780n to=800n
meas tran pk_prbs avg v(pk) from=1054n to=1181n
meas tran pk_max max v(pk) from=1054n to=1181n
meas tran pk_min min v(pk) from=1054n to=1181n
meas tran run_max max v(pk) from=1047n to=1061n
meas tran run_min min v(pk) from=1047n to=1061n

* droop: 63% recovery after the 100 mV step ends; attack: 90% of the 250 mV step
let level_rec = pk_100 + 0.632*(pk_dark - pk_100)
meas tran t_rec when v(pk)=level_rec rise=1 from=250n
let level_att = pk_dark - 0.9*(pk_dark - pk_250)
meas tran t_att when v(pk)=level_att fall=1 from=400n

let gain_dc = (pk_dark - pk_100)/0.1
let err_250_mv = (pk_dark - pk_250)/gain_dc*1e3 - 250
let prbs_err_mv = (pk_prbs - pk_150)/gain_dc*1e3
let ripple_mv = (pk_max - pk_min)/gain_dc*1e3
let ripple_7_mv = (run_max - run_min)/gain_dc*1e3
let droop_tau_ns = (t_rec - 250e-9)*1e9
let attack_ns = (t_att - 400e-9)*1e9

let bad = (pk_dark lt 0) + (pk_100 lt 0) + (pk_250 lt 0) + (pk_150 lt 0) + (pk_prbs lt 0)
let bad = bad + (pk_max lt 0) + (pk_min lt 0) + (run_max lt 0) + (run_min lt 0) + (t_rec lt 0) + (t_att lt 0)
let bad = bad + (gain_dc lt 0.3)
if bad gt 0
  echo bench_error = 1
else
  echo bench_error = 0
end
print gain_dc err_250_mv prbs_err_mv ripple_mv ripple_7_mv droop_tau_ns attack_ns
print pk_dark pk_100 pk_250 pk_150 pk_prbs
.endc

.end
