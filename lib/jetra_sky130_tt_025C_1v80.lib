/*
 * jetra_sky130_tt_025C_1v80: NLDM timing of the project's own sky130 cells.
 * Written by char/characterise.tcl from the project's ngspice runs. Do not edit.
 * The header attributes are those of sky130_fd_sc_hd__tt_025C_1v80.lib, written unchanged.
 *
 * Each table starts on a 7 x 7 grid, geometric in input_net_transition from
 * 0.01 ns to default_max_transition and in total_output_net_capacitance from
 * 0.0005 pF to max_capacitance. Intervals whose midpoints miss bilinear
 * interpolation by more than 1.0% or 0.5 ps are split, in at most 3 passes.
 * Split in the last pass counts intervals split then and not checked again.
 *
 * cell                       pin out edge slews loads added passes split in last pass
 * sky130_fd_sc_hd__inv_1     A   Y   rise    20    22   391      3         0
 * sky130_fd_sc_hd__inv_1     A   Y   fall    17    21   308      3         0
 */
library ("jetra_sky130_tt_025C_1v80") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "1ns";
    voltage_unit : "1V";
    capacitive_load_unit (1.0000000000, "pf");
    default_max_transition : 1.5000000000;
    default_operating_conditions : "tt_025C_1v80";
    input_threshold_pct_fall : 50.000000000;
    input_threshold_pct_rise : 50.000000000;
    output_threshold_pct_fall : 50.000000000;
    output_threshold_pct_rise : 50.000000000;
    slew_lower_threshold_pct_fall : 20.000000000;
    slew_lower_threshold_pct_rise : 20.000000000;
    slew_upper_threshold_pct_fall : 80.00000000;
    slew_upper_threshold_pct_rise : 80.00000000;
    slew_derate_from_library : 1.0000000000;
    nom_process : 1.0000000000;
    nom_temperature : 25.000000000;
    nom_voltage : 1.8000000000;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000;
        process : 1.0000000000;
        temperature : 25.000000000;
        tree_type : "balanced_tree";
    }
    voltage_map ("VGND", 0.0000000000);
    voltage_map ("VNB", 0.0000000000);
    voltage_map ("VPB", 1.8000000000);
    voltage_map ("VPWR", 1.8000000000);
    lu_table_template ("del_1_17_21") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21");
    }
    lu_table_template ("del_1_20_22") {
        variable_1 : "input_net_transition";
        variable_2 : "total_output_net_capacitance";
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20");
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22");
    }
    cell ("sky130_fd_sc_hd__inv_1") {
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            physical_connection : "device_layer";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            physical_connection : "device_layer";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0021425028;
            fall_capacitance : 0.0021425000;
            rise_capacitance : 0.0021425056;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A)";
            max_capacitance : 0.1769000000;
            related_ground_pin : "VGND";
            related_power_pin : "VPWR";
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("del_1_20_22") {
                    index_1 ("0.0100000000, 0.0165253000, 0.0230506000, 0.0380918000, 0.0531329000, 0.0704682000, 0.0878035000, 0.1051390000, 0.1224740000, 0.1624330000, 0.2023920000, 0.2423510000, 0.2823110000, 0.3744190000, 0.4665270000, 0.5586350000, 0.6507430000, 0.8630560000, 1.0753700000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0009148650, 0.0013297300, 0.0018813900, 0.0024330400, 0.0029847000, 0.0035363600, 0.0050034700, 0.0064705800, 0.0079376800, 0.0094047900, 0.0133065000, 0.0172082000, 0.0211099000, 0.0250116000, 0.0353880000, 0.0457644000, 0.0561408000, 0.0665173000, 0.0941132000, 0.1217090000, 0.1769000000");
                    values ("0.0164737000, 0.0190362000, 0.0215467000, 0.0248235000, 0.0280482000, 0.0312350000, 0.0343936000, 0.0427023000, 0.0509298000, 0.0591103000, 0.0672616000, 0.0888591000, 0.1103940000, 0.1318950000, 0.1533760000, 0.2104460000, 0.2674720000, 0.3244720000, 0.3815060000, 0.5334630000, 0.6851440000, 0.9889600000", \
                        "0.0188376000, 0.0213252000, 0.0237907000, 0.0270369000, 0.0302510000, 0.0334384000, 0.0366039000, 0.0449428000, 0.0532033000, 0.0614140000, 0.0695919000, 0.0912444000, 0.1128190000, 0.1343530000, 0.1558610000, 0.2129920000, 0.2700650000, 0.3271030000, 0.3841180000, 0.5357050000, 0.6876420000, 0.9912920000", \
                        "0.0213998000, 0.0238160000, 0.0262316000, 0.0294332000, 0.0326196000, 0.0357905000, 0.0389467000, 0.0472817000, 0.0555517000, 0.0637759000, 0.0719679000, 0.0936550000, 0.1152580000, 0.1368130000, 0.1583410000, 0.2155120000, 0.2726190000, 0.3296890000, 0.3867320000, 0.5383610000, 0.6899450000, 0.9937530000", \
                        "0.0264968000, 0.0295357000, 0.0322061000, 0.0353078000, 0.0384187000, 0.0415343000, 0.0446500000, 0.0529227000, 0.0611689000, 0.0693883000, 0.0775850000, 0.0993008000, 0.1209370000, 0.1425230000, 0.1640780000, 0.2213100000, 0.2784670000, 0.3355820000, 0.3926710000, 0.5444080000, 0.6960570000, 0.9992760000", \
                        "0.0303200000, 0.0339431000, 0.0371612000, 0.0409976000, 0.0444571000, 0.0475251000, 0.0505950000, 0.0587835000, 0.0669790000, 0.0751688000, 0.0833486000, 0.1050510000, 0.1266920000, 0.1482890000, 0.1698570000, 0.2271220000, 0.2843090000, 0.3414500000, 0.3985640000, 0.5503680000, 0.7020870000, 1.0053700000", \
                        "0.0339464000, 0.0381690000, 0.0419152000, 0.0463725000, 0.0503897000, 0.0540766000, 0.0575045000, 0.0657002000, 0.0738292000, 0.0819727000, 0.0901207000, 0.1117780000, 0.1334030000, 0.1549970000, 0.1765680000, 0.2338490000, 0.2910550000, 0.3482160000, 0.4053470000, 0.5572000000, 0.7089690000, 1.0123600000", \
                        "0.0370175000, 0.0417733000, 0.0459948000, 0.0510158000, 0.0555368000, 0.0596800000, 0.0635260000, 0.0726886000, 0.0807900000, 0.0888839000, 0.0969939000, 0.1185890000, 0.1401830000, 0.1617630000, 0.1833260000, 0.2406070000, 0.2978210000, 0.3549920000, 0.4121350000, 0.5640170000, 0.7158220000, 1.0192800000", \
                        "0.0397033000, 0.0449361000, 0.0495886000, 0.0551250000, 0.0601100000, 0.0646762000, 0.0689114000, 0.0789832000, 0.0878208000, 0.0958722000, 0.1039430000, 0.1254680000, 0.1470220000, 0.1685790000, 0.1901280000, 0.2473950000, 0.3046080000, 0.3617840000, 0.4189320000, 0.5708360000, 0.7226630000, 1.0261800000", \
                        "0.0421094000, 0.0477708000, 0.0528148000, 0.0588254000, 0.0642400000, 0.0692002000, 0.0737998000, 0.0847280000, 0.0943026000, 0.1029150000, 0.1109490000, 0.1324000000, 0.1539090000, 0.1754360000, 0.1969660000, 0.2542090000, 0.3114150000, 0.3685880000, 0.4257400000, 0.5776570000, 0.7294990000, 1.0330500000", \
                        "0.0469332000, 0.0534307000, 0.0592563000, 0.0662270000, 0.0725241000, 0.0783005000, 0.0836598000, 0.0963896000, 0.1075230000, 0.1175340000, 0.1267060000, 0.1485400000, 0.1699330000, 0.1913800000, 0.2128540000, 0.2700100000, 0.3271770000, 0.3843350000, 0.4414790000, 0.5933990000, 0.7452590000, 1.0488700000", \
                        "0.0510988000, 0.0582753000, 0.0647471000, 0.0725297000, 0.0795858000, 0.0860733000, 0.0921014000, 0.1064360000, 0.1189760000, 0.1302420000, 0.1405490000, 0.1646860000, 0.1861150000, 0.2074730000, 0.2288810000, 0.2859250000, 0.3430320000, 0.4001530000, 0.4572790000, 0.6091770000, 0.7610340000, 1.0646700000", \
                        "0.0548417000, 0.0625895000, 0.0696089000, 0.0780863000, 0.0858031000, 0.0929177000, 0.0995398000, 0.1153200000, 0.1291410000, 0.1415590000, 0.1529180000, 0.1794680000, 0.2024050000, 0.2236830000, 0.2450190000, 0.3019340000, 0.3589660000, 0.4160410000, 0.4731340000, 0.6249940000, 0.7768410000, 1.0804700000", \
                        "0.0582878000, 0.0665297000, 0.0740239000, 0.0831078000, 0.0914063000, 0.0990769000, 0.1062340000, 0.1233250000, 0.1383230000, 0.1518080000, 0.1641430000, 0.1929590000, 0.2178070000, 0.2399800000, 0.2612480000, 0.3180260000, 0.3749720000, 0.4319910000, 0.4890460000, 0.6408490000, 0.7926680000, 1.0962900000", \
                        "0.0654539000, 0.0746510000, 0.0830518000, 0.0932976000, 0.1027130000, 0.1114640000, 0.1196650000, 0.1393690000, 0.1567570000, 0.1724350000, 0.1867950000, 0.2203560000, 0.2492520000, 0.2749810000, 0.2984090000, 0.3553720000, 0.4120950000, 0.4689620000, 0.5259070000, 0.6775320000, 0.8292640000, 1.1328100000", \
                        "0.0718828000, 0.0818708000, 0.0910164000, 0.1022040000, 0.1125270000, 0.1221580000, 0.1312150000, 0.1530910000, 0.1725060000, 0.1900780000, 0.2062090000, 0.2439800000, 0.2765200000, 0.3054690000, 0.3317850000, 0.3929760000, 0.4494840000, 0.5061760000, 0.5629870000, 0.7143890000, 0.8659960000, 1.1694100000", \
                        "0.0778091000, 0.0884826000, 0.0982707000, 0.1102660000, 0.1213610000, 0.1317370000, 0.1415170000, 0.1652460000, 0.1864140000, 0.2056420000, 0.2233420000, 0.2648970000, 0.3007520000, 0.3326590000, 0.3616480000, 0.4289320000, 0.4870690000, 0.5435900000, 0.6002580000, 0.7514040000, 0.9028580000, 1.2061100000", \
                        "0.0833617000, 0.0946480000, 0.1050080000, 0.1177190000, 0.1294900000, 0.1405180000, 0.1509320000, 0.1762730000, 0.1989810000, 0.2196780000, 0.2387790000, 0.2837600000, 0.3226620000, 0.3573070000, 0.3887860000, 0.4617820000, 0.5243470000, 0.5811600000, 0.6376920000, 0.7885570000, 0.9398380000, 1.2429000000", \
                        "0.0951690000, 0.1076650000, 0.1191520000, 0.1332720000, 0.1463760000, 0.1586710000, 0.1703120000, 0.1987630000, 0.2244280000, 0.2479740000, 0.2698200000, 0.3216250000, 0.3667110000, 0.4069920000, 0.4436380000, 0.5286280000, 0.6013120000, 0.6658090000, 0.7244340000, 0.8746640000, 1.0254900000, 1.3280000000", \
                        "0.1060180000, 0.1195170000, 0.1319630000, 0.1472660000, 0.1614830000, 0.1748450000, 0.1875020000, 0.2185160000, 0.2465950000, 0.2724630000, 0.2965590000, 0.3540420000, 0.4043970000, 0.4495550000, 0.4907390000, 0.5864030000, 0.6682290000, 0.7407400000, 0.8065090000, 0.9612720000, 1.1116200000, 1.4135000000", \
                        "0.1259840000, 0.1410910000, 0.1550700000, 0.1723300000, 0.1883840000, 0.2034970000, 0.2178330000, 0.2530300000, 0.2850090000, 0.3145870000, 0.3422650000, 0.4088390000, 0.4677630000, 0.5210190000, 0.5698490000, 0.6838930000, 0.7817610000, 0.8685190000, 0.9471300000, 1.1289400000, 1.2850100000, 1.5855500000");
                }
                rise_transition ("del_1_20_22") {
                    index_1 ("0.0100000000, 0.0165253000, 0.0230506000, 0.0380918000, 0.0531329000, 0.0704682000, 0.0878035000, 0.1051390000, 0.1224740000, 0.1624330000, 0.2023920000, 0.2423510000, 0.2823110000, 0.3744190000, 0.4665270000, 0.5586350000, 0.6507430000, 0.8630560000, 1.0753700000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0009148650, 0.0013297300, 0.0018813900, 0.0024330400, 0.0029847000, 0.0035363600, 0.0050034700, 0.0064705800, 0.0079376800, 0.0094047900, 0.0133065000, 0.0172082000, 0.0211099000, 0.0250116000, 0.0353880000, 0.0457644000, 0.0561408000, 0.0665173000, 0.0941132000, 0.1217090000, 0.1769000000");
                    values ("0.0127649000, 0.0161550000, 0.0195457000, 0.0240543000, 0.0285623000, 0.0330698000, 0.0375767000, 0.0495618000, 0.0615454000, 0.0735281000, 0.0855109000, 0.1173770000, 0.1492400000, 0.1811050000, 0.2129690000, 0.2977080000, 0.3824470000, 0.4671870000, 0.5519250000, 0.7772820000, 1.0026500000, 1.4533600000", \
                        "0.0127917000, 0.0161559000, 0.0195459000, 0.0240544000, 0.0285622000, 0.0330698000, 0.0375770000, 0.0495618000, 0.0615454000, 0.0735286000, 0.0855104000, 0.1173770000, 0.1492410000, 0.1811050000, 0.2129690000, 0.2977070000, 0.3824450000, 0.4671840000, 0.5519240000, 0.7772860000, 1.0026400000, 1.4533600000", \
                        "0.0138706000, 0.0167371000, 0.0197789000, 0.0240601000, 0.0285624000, 0.0330700000, 0.0375771000, 0.0495619000, 0.0615457000, 0.0735289000, 0.0855113000, 0.1173770000, 0.1492400000, 0.1811050000, 0.2129690000, 0.2977090000, 0.3824480000, 0.4671820000, 0.5519230000, 0.7772800000, 1.0026500000, 1.4533600000", \
                        "0.0176678000, 0.0199167000, 0.0224325000, 0.0260541000, 0.0299011000, 0.0339155000, 0.0380580000, 0.0495642000, 0.0615454000, 0.0735291000, 0.0855108000, 0.1173770000, 0.1492420000, 0.1811060000, 0.2129690000, 0.2977080000, 0.3824480000, 0.4671830000, 0.5519240000, 0.7772800000, 1.0026500000, 1.4533500000", \
                        "0.0217353000, 0.0241657000, 0.0262297000, 0.0293438000, 0.0327405000, 0.0363476000, 0.0401180000, 0.0507277000, 0.0619279000, 0.0735353000, 0.0855119000, 0.1173770000, 0.1492420000, 0.1811060000, 0.2129700000, 0.2977090000, 0.3824480000, 0.4671850000, 0.5519220000, 0.7772820000, 1.0026500000, 1.4533600000", \
                        "0.0252790000, 0.0283448000, 0.0311072000, 0.0339841000, 0.0369424000, 0.0401489000, 0.0435463000, 0.0532790000, 0.0637307000, 0.0746803000, 0.0859986000, 0.1173780000, 0.1492420000, 0.1811060000, 0.2129690000, 0.2977090000, 0.3824480000, 0.4671840000, 0.5519270000, 0.7772850000, 1.0026400000, 1.4533600000", \
                        "0.0285700000, 0.0319708000, 0.0350028000, 0.0386560000, 0.0417525000, 0.0446146000, 0.0476976000, 0.0566619000, 0.0664396000, 0.0767932000, 0.0875736000, 0.1176890000, 0.1492420000, 0.1811060000, 0.2129700000, 0.2977090000, 0.3824480000, 0.4671850000, 0.5519240000, 0.7772880000, 1.0026500000, 1.4533500000", \
                        "0.0316209000, 0.0353595000, 0.0386691000, 0.0426248000, 0.0462248000, 0.0495163000, 0.0523179000, 0.0606232000, 0.0697952000, 0.0795987000, 0.0898842000, 0.1188710000, 0.1494550000, 0.1811070000, 0.2129680000, 0.2977110000, 0.3824500000, 0.4671850000, 0.5519250000, 0.7772880000, 1.0026400000, 1.4533600000", \
                        "0.0344588000, 0.0385297000, 0.0421198000, 0.0463835000, 0.0502409000, 0.0538062000, 0.0571546000, 0.0649886000, 0.0736307000, 0.0829345000, 0.0927599000, 0.1206860000, 0.1503800000, 0.1812550000, 0.2129690000, 0.2977090000, 0.3824450000, 0.4671860000, 0.5519270000, 0.7772870000, 1.0026500000, 1.4533600000", \
                        "0.0403662000, 0.0451515000, 0.0493638000, 0.0543369000, 0.0587964000, 0.0628763000, 0.0666730000, 0.0758021000, 0.0836975000, 0.0920468000, 0.1009470000, 0.1266570000, 0.1544760000, 0.1837090000, 0.2139790000, 0.2977100000, 0.3824490000, 0.4671840000, 0.5519270000, 0.7772900000, 1.0026400000, 1.4533600000", \
                        "0.0456272000, 0.0510449000, 0.0558295000, 0.0614783000, 0.0665242000, 0.0711198000, 0.0753704000, 0.0854936000, 0.0944625000, 0.1024330000, 0.1106040000, 0.1344390000, 0.1605670000, 0.1883120000, 0.2172450000, 0.2981190000, 0.3824510000, 0.4671890000, 0.5519300000, 0.7772900000, 1.0026500000, 1.4533600000", \
                        "0.0504522000, 0.0564164000, 0.0617093000, 0.0679809000, 0.0735845000, 0.0786837000, 0.0833856000, 0.0945053000, 0.1042610000, 0.1131290000, 0.1211810000, 0.1434670000, 0.1681000000, 0.1944790000, 0.2221770000, 0.3002600000, 0.3825810000, 0.4671850000, 0.5519290000, 0.7772880000, 1.0026500000, 1.4533600000", \
                        "0.0549780000, 0.0614076000, 0.0671572000, 0.0739935000, 0.0801218000, 0.0856945000, 0.0908318000, 0.1029360000, 0.1134830000, 0.1229980000, 0.1317980000, 0.1533550000, 0.1767000000, 0.2018420000, 0.2283950000, 0.3038530000, 0.3840040000, 0.4672020000, 0.5519300000, 0.7772850000, 1.0026400000, 1.4533600000", \
                        "0.0646734000, 0.0719524000, 0.0785598000, 0.0865041000, 0.0936787000, 0.1002470000, 0.1063020000, 0.1205640000, 0.1329050000, 0.1439340000, 0.1540160000, 0.1778270000, 0.1992520000, 0.2220500000, 0.2463000000, 0.3162740000, 0.3917830000, 0.4709900000, 0.5528400000, 0.7772940000, 1.0026500000, 1.4533600000", \
                        "0.0737340000, 0.0816512000, 0.0889110000, 0.0977345000, 0.1057810000, 0.1131890000, 0.1200470000, 0.1362660000, 0.1503020000, 0.1627970000, 0.1741540000, 0.2006730000, 0.2238190000, 0.2451710000, 0.2676310000, 0.3328930000, 0.4042260000, 0.4797790000, 0.5583740000, 0.7773460000, 1.0026500000, 1.4533600000", \
                        "0.0824056000, 0.0908417000, 0.0986091000, 0.1081550000, 0.1169160000, 0.1250310000, 0.1325930000, 0.1505520000, 0.1661530000, 0.1800350000, 0.1926390000, 0.2218490000, 0.2470540000, 0.2697930000, 0.2910990000, 0.3524910000, 0.4200710000, 0.4922420000, 0.5678070000, 0.7799810000, 1.0026500000, 1.4533700000", \
                        "0.0908455000, 0.0996754000, 0.1078860000, 0.1180160000, 0.1273690000, 0.1360920000, 0.1442530000, 0.1637590000, 0.1807910000, 0.1959780000, 0.2097680000, 0.2416290000, 0.2688860000, 0.2932980000, 0.3157550000, 0.3741790000, 0.4384660000, 0.5075520000, 0.5802860000, 0.7860300000, 1.0035400000, 1.4533700000", \
                        "0.1096350000, 0.1192060000, 0.1282010000, 0.1393710000, 0.1498030000, 0.1596380000, 0.1689020000, 0.1913620000, 0.2112240000, 0.2290750000, 0.2453350000, 0.2829190000, 0.3148700000, 0.3431080000, 0.3688050000, 0.4292020000, 0.4876530000, 0.5506730000, 0.6176230000, 0.8098220000, 1.0160700000, 1.4534400000", \
                        "0.1279080000, 0.1380090000, 0.1475770000, 0.1595520000, 0.1707940000, 0.1814470000, 0.1915610000, 0.2163000000, 0.2384610000, 0.2585280000, 0.2769240000, 0.3196740000, 0.3560120000, 0.3880170000, 0.4169390000, 0.4840780000, 0.5426270000, 0.6011530000, 0.6634100000, 0.8437190000, 1.0396900000, 1.4602300000", \
                        "0.1636440000, 0.1744290000, 0.1848140000, 0.1979130000, 0.2103930000, 0.2222550000, 0.2335850000, 0.2616960000, 0.2872910000, 0.3108150000, 0.3326580000, 0.3840350000, 0.4281760000, 0.4671020000, 0.5021210000, 0.5825480000, 0.6511010000, 0.7124920000, 0.7696120000, 0.9313800000, 1.1095000000, 1.4997600000");
                }
                cell_fall ("del_1_17_21") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0380918000, 0.0531329000, 0.0704682000, 0.0878035000, 0.1224740000, 0.1624330000, 0.2023920000, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630560000, 1.0753700000, 1.2876800000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0009148650, 0.0013297300, 0.0018813900, 0.0024330400, 0.0029847000, 0.0035363600, 0.0050034700, 0.0064705800, 0.0079376800, 0.0094047900, 0.0133065000, 0.0172082000, 0.0211099000, 0.0250116000, 0.0353880000, 0.0457644000, 0.0665173000, 0.0941132000, 0.1217090000, 0.1769000000");
                    values ("0.0122156000, 0.0137053000, 0.0151564000, 0.0170456000, 0.0189038000, 0.0207415000, 0.0225648000, 0.0273706000, 0.0321407000, 0.0368916000, 0.0416312000, 0.0542061000, 0.0667589000, 0.0793005000, 0.0918355000, 0.1251540000, 0.1584540000, 0.2250260000, 0.3135120000, 0.4019860000, 0.5790980000", \
                        "0.0164739000, 0.0182435000, 0.0197883000, 0.0216841000, 0.0235573000, 0.0254126000, 0.0272538000, 0.0321025000, 0.0369065000, 0.0416839000, 0.0464446000, 0.0590587000, 0.0716372000, 0.0841976000, 0.0967478000, 0.1300970000, 0.1634260000, 0.2300530000, 0.3186120000, 0.4071410000, 0.5841270000", \
                        "0.0197579000, 0.0220906000, 0.0241695000, 0.0266503000, 0.0288907000, 0.0309488000, 0.0328335000, 0.0376801000, 0.0424919000, 0.0472795000, 0.0520503000, 0.0646874000, 0.0772827000, 0.0898561000, 0.1024160000, 0.1357850000, 0.1691290000, 0.2357800000, 0.3243740000, 0.4129430000, 0.5900240000", \
                        "0.0221377000, 0.0249369000, 0.0274319000, 0.0304091000, 0.0330965000, 0.0355628000, 0.0378543000, 0.0433161000, 0.0481599000, 0.0529422000, 0.0577119000, 0.0703532000, 0.0829555000, 0.0955353000, 0.1081010000, 0.1414810000, 0.1748330000, 0.2414990000, 0.3301100000, 0.4186980000, 0.5958250000", \
                        "0.0242446000, 0.0275040000, 0.0304127000, 0.0338851000, 0.0370198000, 0.0398966000, 0.0425683000, 0.0489296000, 0.0545144000, 0.0595400000, 0.0642978000, 0.0769262000, 0.0895254000, 0.1021060000, 0.1146730000, 0.1480590000, 0.1814160000, 0.2480910000, 0.3367130000, 0.4253130000, 0.6024700000", \
                        "0.0259170000, 0.0295782000, 0.0328493000, 0.0367585000, 0.0402897000, 0.0435312000, 0.0465421000, 0.0537078000, 0.0599925000, 0.0656566000, 0.0708547000, 0.0835409000, 0.0961279000, 0.1087020000, 0.1212670000, 0.1546510000, 0.1880090000, 0.2546880000, 0.3433160000, 0.4319230000, 0.6090980000", \
                        "0.0284448000, 0.0327902000, 0.0366801000, 0.0413396000, 0.0455558000, 0.0494303000, 0.0530318000, 0.0616074000, 0.0691267000, 0.0758964000, 0.0821016000, 0.0966578000, 0.1094230000, 0.1219690000, 0.1345160000, 0.1678780000, 0.2012270000, 0.2679000000, 0.3565300000, 0.4451430000, 0.6223370000", \
                        "0.0305042000, 0.0355126000, 0.0400022000, 0.0453874000, 0.0502701000, 0.0547649000, 0.0589466000, 0.0689160000, 0.0776659000, 0.0855425000, 0.0927606000, 0.1096700000, 0.1242980000, 0.1373710000, 0.1498830000, 0.1831900000, 0.2165120000, 0.2831610000, 0.3717790000, 0.4603890000, 0.6375870000", \
                        "0.0319750000, 0.0375615000, 0.0425722000, 0.0485888000, 0.0540500000, 0.0590820000, 0.0637690000, 0.0749611000, 0.0847946000, 0.0936540000, 0.1017710000, 0.1207860000, 0.1372160000, 0.1518910000, 0.1652770000, 0.1985710000, 0.2318520000, 0.2984590000, 0.3870530000, 0.4756520000, 0.6528440000", \
                        "0.0337784000, 0.0403613000, 0.0462692000, 0.0533659000, 0.0598148000, 0.0657662000, 0.0713151000, 0.0845962000, 0.0962968000, 0.1068560000, 0.1165430000, 0.1392430000, 0.1588500000, 0.1763420000, 0.1922800000, 0.2294140000, 0.2626840000, 0.3291610000, 0.4176760000, 0.5062330000, 0.6833880000", \
                        "0.0346511000, 0.0422054000, 0.0489904000, 0.0571415000, 0.0645550000, 0.0713970000, 0.0777852000, 0.0930935000, 0.1066080000, 0.1188280000, 0.1300540000, 0.1564000000, 0.1791780000, 0.1994950000, 0.2179960000, 0.2610500000, 0.2980710000, 0.3647170000, 0.4530900000, 0.5415710000, 0.7186490000", \
                        "0.0346928000, 0.0430891000, 0.0506363000, 0.0597086000, 0.0679638000, 0.0755864000, 0.0827051000, 0.0997767000, 0.1148700000, 0.1285370000, 0.1411040000, 0.1706460000, 0.1962220000, 0.2190490000, 0.2398350000, 0.2881830000, 0.3297090000, 0.4004460000, 0.4886310000, 0.5770090000, 0.7539770000", \
                        "0.0331959000, 0.0430156000, 0.0518562000, 0.0625082000, 0.0722048000, 0.0811674000, 0.0895374000, 0.1096430000, 0.1274360000, 0.1435690000, 0.1584320000, 0.1934530000, 0.2238610000, 0.2510450000, 0.2758200000, 0.3334590000, 0.3829300000, 0.4668930000, 0.5600750000, 0.6481700000, 0.8248350000", \
                        "0.0298376000, 0.0410016000, 0.0510809000, 0.0632446000, 0.0743373000, 0.0845992000, 0.0941998000, 0.1172530000, 0.1376850000, 0.1562250000, 0.1733170000, 0.2136630000, 0.2487750000, 0.2802310000, 0.3089340000, 0.3758000000, 0.4332200000, 0.5305970000, 0.6382120000, 0.7306400000, 0.9068270000", \
                        "0.0253710000, 0.0376745000, 0.0488083000, 0.0622723000, 0.0745666000, 0.0859555000, 0.0966141000, 0.1222400000, 0.1449800000, 0.1656150000, 0.1846560000, 0.2296400000, 0.2688460000, 0.3040140000, 0.3361530000, 0.4111360000, 0.4755970000, 0.5849380000, 0.7056730000, 0.8091650000, 0.9891500000", \
                        "0.0201690000, 0.0334536000, 0.0455073000, 0.0601110000, 0.0734713000, 0.0858609000, 0.0974539000, 0.1253780000, 0.1501700000, 0.1726950000, 0.1934810000, 0.2426270000, 0.2855050000, 0.3240040000, 0.3592140000, 0.4414840000, 0.5123120000, 0.6325320000, 0.7652480000, 0.8789380000, 1.0717800000", \
                        "0.0144329000, 0.0285841000, 0.0414533000, 0.0570754000, 0.0713859000, 0.0846823000, 0.0971224000, 0.1271280000, 0.1537980000, 0.1780380000, 0.2004200000, 0.2533690000, 0.2995930000, 0.3411230000, 0.3791380000, 0.4680690000, 0.5447290000, 0.6749660000, 0.8187900000, 0.9419350000, 1.1506500000");
                }
                fall_transition ("del_1_17_21") {
                    index_1 ("0.0100000000, 0.0230506000, 0.0380918000, 0.0531329000, 0.0704682000, 0.0878035000, 0.1224740000, 0.1624330000, 0.2023920000, 0.2823110000, 0.3744190000, 0.4665270000, 0.6507430000, 0.8630560000, 1.0753700000, 1.2876800000, 1.5000000000");
                    index_2 ("0.0005000000, 0.0009148650, 0.0013297300, 0.0018813900, 0.0024330400, 0.0029847000, 0.0035363600, 0.0050034700, 0.0064705800, 0.0079376800, 0.0094047900, 0.0133065000, 0.0172082000, 0.0211099000, 0.0250116000, 0.0353880000, 0.0457644000, 0.0665173000, 0.0941132000, 0.1217090000, 0.1769000000");
                    values ("0.0065182000, 0.0082631500, 0.0100112000, 0.0123380000, 0.0146659000, 0.0169948000, 0.0193239000, 0.0255195000, 0.0317155000, 0.0379123000, 0.0441092000, 0.0605900000, 0.0770713000, 0.0935529000, 0.1100340000, 0.1538660000, 0.1976980000, 0.2853620000, 0.4019350000, 0.5185060000, 0.7516400000", \
                        "0.0083657500, 0.0096380600, 0.0110295000, 0.0130034000, 0.0150772000, 0.0172234000, 0.0194250000, 0.0255198000, 0.0317163000, 0.0379128000, 0.0441093000, 0.0605902000, 0.0770715000, 0.0935534000, 0.1100350000, 0.1538670000, 0.1976990000, 0.2853620000, 0.4019340000, 0.5185060000, 0.7516420000", \
                        "0.0113131000, 0.0128685000, 0.0142758000, 0.0158861000, 0.0175631000, 0.0193581000, 0.0212445000, 0.0265758000, 0.0322251000, 0.0380929000, 0.0441234000, 0.0605905000, 0.0770717000, 0.0935533000, 0.1100350000, 0.1538670000, 0.1976990000, 0.2853620000, 0.4019360000, 0.5185030000, 0.7516450000", \
                        "0.0138513000, 0.0156686000, 0.0172972000, 0.0192623000, 0.0210634000, 0.0226778000, 0.0242827000, 0.0289664000, 0.0340742000, 0.0394711000, 0.0450812000, 0.0607206000, 0.0770730000, 0.0935541000, 0.1100360000, 0.1538660000, 0.1976980000, 0.2853650000, 0.4019340000, 0.5185080000, 0.7516470000", \
                        "0.0165092000, 0.0186048000, 0.0204703000, 0.0227059000, 0.0247417000, 0.0266304000, 0.0284052000, 0.0326857000, 0.0372244000, 0.0421260000, 0.0472944000, 0.0619334000, 0.0774520000, 0.0935615000, 0.1100360000, 0.1538670000, 0.1977000000, 0.2853640000, 0.4019360000, 0.5185080000, 0.7516410000", \
                        "0.0189573000, 0.0213058000, 0.0233896000, 0.0258795000, 0.0281361000, 0.0302208000, 0.0321735000, 0.0368945000, 0.0411129000, 0.0455603000, 0.0503193000, 0.0640363000, 0.0787877000, 0.0942288000, 0.1101720000, 0.1538690000, 0.1977010000, 0.2853660000, 0.4019360000, 0.5185060000, 0.7516470000", \
                        "0.0234384000, 0.0262184000, 0.0286897000, 0.0316349000, 0.0342956000, 0.0367439000, 0.0390244000, 0.0445043000, 0.0493838000, 0.0538499000, 0.0579978000, 0.0700492000, 0.0834047000, 0.0976335000, 0.1124950000, 0.1541390000, 0.1977030000, 0.2853670000, 0.4019360000, 0.5185060000, 0.7516420000", \
                        "0.0281785000, 0.0313622000, 0.0342022000, 0.0375953000, 0.0406652000, 0.0434849000, 0.0461089000, 0.0523870000, 0.0579391000, 0.0629947000, 0.0676793000, 0.0789775000, 0.0909006000, 0.1038760000, 0.1176230000, 0.1567300000, 0.1983120000, 0.2853670000, 0.4019390000, 0.5185080000, 0.7516460000", \
                        "0.0326345000, 0.0361606000, 0.0393120000, 0.0430870000, 0.0465073000, 0.0496551000, 0.0525844000, 0.0595866000, 0.0657646000, 0.0713641000, 0.0765415000, 0.0888648000, 0.0999644000, 0.1118100000, 0.1245320000, 0.1613290000, 0.2009870000, 0.2854370000, 0.4019400000, 0.5185110000, 0.7516430000", \
                        "0.0410012000, 0.0451074000, 0.0487781000, 0.0531815000, 0.0571881000, 0.0608813000, 0.0643292000, 0.0725905000, 0.0798749000, 0.0864682000, 0.0925387000, 0.1068920000, 0.1194970000, 0.1309300000, 0.1419580000, 0.1746100000, 0.2107880000, 0.2895240000, 0.4020360000, 0.5185140000, 0.7516540000", \
                        "0.0500700000, 0.0547259000, 0.0588968000, 0.0639074000, 0.0684600000, 0.0726737000, 0.0766075000, 0.0860698000, 0.0944400000, 0.1020250000, 0.1090080000, 0.1254670000, 0.1398300000, 0.1528030000, 0.1647620000, 0.1944390000, 0.2270820000, 0.2999480000, 0.4061830000, 0.5188280000, 0.7516570000", \
                        "0.0587215000, 0.0638616000, 0.0684675000, 0.0740013000, 0.0790338000, 0.0836875000, 0.0880360000, 0.0985129000, 0.1078120000, 0.1162540000, 0.1240380000, 0.1423910000, 0.1583700000, 0.1727540000, 0.1859670000, 0.2172510000, 0.2469880000, 0.3145310000, 0.4150690000, 0.5229620000, 0.7516610000", \
                        "0.0752353000, 0.0811787000, 0.0865194000, 0.0929443000, 0.0987954000, 0.1042100000, 0.1092780000, 0.1214590000, 0.1323070000, 0.1421860000, 0.1513150000, 0.1729230000, 0.1917680000, 0.2086830000, 0.2241710000, 0.2606010000, 0.2924450000, 0.3521370000, 0.4424510000, 0.5418080000, 0.7566470000", \
                        "0.0934717000, 0.1001250000, 0.1061520000, 0.1134410000, 0.1200940000, 0.1262440000, 0.1320110000, 0.1458730000, 0.1582000000, 0.1694360000, 0.1798310000, 0.2045510000, 0.2261720000, 0.2456260000, 0.2634320000, 0.3051790000, 0.3414410000, 0.4041870000, 0.4847620000, 0.5753960000, 0.7758460000", \
                        "0.1111720000, 0.1183820000, 0.1249870000, 0.1330150000, 0.1403470000, 0.1471400000, 0.1535160000, 0.1688310000, 0.1824620000, 0.1948770000, 0.2063810000, 0.2337310000, 0.2577420000, 0.2793930000, 0.2992260000, 0.3457640000, 0.3860740000, 0.4554520000, 0.5347260000, 0.6176200000, 0.8050240000", \
                        "0.1285780000, 0.1362400000, 0.1433140000, 0.1519530000, 0.1598830000, 0.1672550000, 0.1741510000, 0.1907710000, 0.2055830000, 0.2190630000, 0.2315300000, 0.2612260000, 0.2873310000, 0.3109270000, 0.3325870000, 0.3834340000, 0.4274630000, 0.5030390000, 0.5881610000, 0.6660740000, 0.8414950000", \
                        "0.1457770000, 0.1537850000, 0.1612470000, 0.1704210000, 0.1788750000, 0.1867430000, 0.1941110000, 0.2119610000, 0.2278120000, 0.2422730000, 0.2556370000, 0.2874760000, 0.3154750000, 0.3407880000, 0.3640830000, 0.4188900000, 0.4663840000, 0.5477380000, 0.6390380000, 0.7188380000, 0.8836040000");
                }
            }
        }
    }
}
