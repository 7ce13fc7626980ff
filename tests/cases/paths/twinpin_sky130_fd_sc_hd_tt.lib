library ("twinpin_sky130_fd_sc_hd_tt") {
    technology ("cmos") ;
    delay_model : "table_lookup" ;
    time_unit : "1ns" ;
    voltage_unit : "1V" ;
    leakage_power_unit : "1nW" ;
    current_unit : "1mA" ;
    pulling_resistance_unit : "1kohm" ;
    capacitive_load_unit (1.0000000000, "pf") ;
    default_operating_conditions : "tt_025C_1v80" ;
    operating_conditions ("tt_025C_1v80") {
        voltage : 1.8000000000 ;
        process : 1.0000000000 ;
        temperature : 25.000000000 ;
        tree_type : "balanced_tree" ;
    }
    voltage_map ("VSS", 0.0000000000) ;
    voltage_map ("KAPWR", 1.8000000000) ;
    voltage_map ("LOWLVPWR", 1.8000000000) ;
    voltage_map ("VGND", 0.0000000000) ;
    voltage_map ("VNB", 0.0000000000) ;
    voltage_map ("VPB", 1.8000000000) ;
    voltage_map ("VPWR", 1.8000000000) ;
    voltage_map ("VPWRIN", 1.8000000000) ;
    input_threshold_pct_fall : 50.000000000 ;
    input_threshold_pct_rise : 50.000000000 ;
    nom_process : 1.0000000000 ;
    nom_temperature : 25.000000000 ;
    nom_voltage : 1.8000000000 ;
    output_threshold_pct_fall : 50.000000000 ;
    output_threshold_pct_rise : 50.000000000 ;
    slew_derate_from_library : 1.0000000000 ;
    slew_lower_threshold_pct_fall : 20.000000000 ;
    slew_lower_threshold_pct_rise : 20.000000000 ;
    slew_upper_threshold_pct_fall : 80.00000000 ;
    slew_upper_threshold_pct_rise : 80.00000000 ;
    lu_table_template (twinpin_delay_12x12) {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12") ;
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12") ;
    }
    lu_table_template (twinpin_delay_10x8) {
        variable_1 : input_net_transition ;
        variable_2 : total_output_net_capacitance ;
        index_1 ("1, 2, 3, 4, 5, 6, 7, 8, 9, 10") ;
        index_2 ("1, 2, 3, 4, 5, 6, 7, 8") ;
    }
    cell ("sky130_fd_sc_hd__inv_8") {
        area : 11.2608 ;
        pg_pin ("VGND") {
            pg_type : primary_ground ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : pwell ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : nwell ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power ;
            voltage_name : "VPWR" ;
        }
        pin ("A") {
            direction : input ;
            capacitance : 0.01573887 ;
            rise_capacitance : 0.01642665 ;
            fall_capacitance : 0.0150511 ;
            rise_capacitance_range (0.01393077, 0.01645285) ;
            fall_capacitance_range (0.01340795, 0.01644322) ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("Y") {
            direction : output ;
            function : "(!A)" ;
            max_capacitance : 1.03547 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise (twinpin_delay_12x12) {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.01456352, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.185633, 0.29003, 0.66275, 1.03547") ;
                    values ("0.01328813, 0.01475906, 0.01978002, 0.02819043, 0.03623648, 0.05019889, 0.06393153, 0.09113039, 0.1875057, 0.2836397, 0.6265896, 0.9694605", \
                        "0.01939199, 0.02070286, 0.02534511, 0.0334773, 0.04146004, 0.05546774, 0.06928834, 0.09664017, 0.1932789, 0.289514, 0.6325798, 0.9754861", \
                        "0.02895106, 0.03136834, 0.0382634, 0.04715657, 0.05491419, 0.06873264, 0.08249292, 0.1098678, 0.2067501, 0.3031352, 0.6464098, 0.9893871", \
                        "0.03734098, 0.04058397, 0.04970501, 0.06159532, 0.07089187, 0.08471394, 0.09835666, 0.1256151, 0.2224849, 0.3189468, 0.6623805, 1.005424", \
                        "0.04439108, 0.04831131, 0.05938252, 0.0737234, 0.08485621, 0.1008925, 0.1145098, 0.1416386, 0.2383808, 0.334851, 0.6783802, 1.021477", \
                        "0.05810716, 0.06329786, 0.07804785, 0.09719012, 0.111984, 0.1330858, 0.1503945, 0.1790437, 0.2754158, 0.3718011, 0.7153729, 1.058535", \
                        "0.07008643, 0.07623835, 0.0938888, 0.1170124, 0.1349267, 0.1604122, 0.1812092, 0.2152751, 0.3127789, 0.4090168, 0.7524936, 1.095676", \
                        "0.09482757, 0.10259, 0.1252415, 0.1555731, 0.1793481, 0.2133007, 0.2409764, 0.2859929, 0.3994779, 0.4953562, 0.8384029, 1.181522", \
                        "0.1175927, 0.1265487, 0.1529173, 0.1887527, 0.2171859, 0.2580931, 0.2915432, 0.3459466, 0.4818999, 0.5821621, 0.9246446, 1.267592", \
                        "0.1425344, 0.1525918, 0.1824045, 0.2233643, 0.2562069, 0.3038569, 0.3430425, 0.4069296, 0.5661477, 0.6809686, 1.024343, 1.367024", \
                        "0.1666126, 0.1775877, 0.2102875, 0.2555429, 0.292101, 0.3455289, 0.3897171, 0.4620329, 0.6423297, 0.7717657, 1.124293, 1.466665", \
                        "0.2131975, 0.2256459, 0.2630641, 0.3153844, 0.3580615, 0.4210842, 0.4737206, 0.5605496, 0.7782875, 0.9341044, 1.324749, 1.666437") ;
                }
                rise_transition (twinpin_delay_12x12) {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.01456352, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.185633, 0.29003, 0.66275, 1.03547") ;
                    values ("0.006696356, 0.008379944, 0.01440864, 0.02515957, 0.03590413, 0.05507847, 0.07424976, 0.1125892, 0.2494611, 0.3863301, 0.8749793, 1.363628", \
                        "0.008015691, 0.009264042, 0.01443835, 0.02516834, 0.03590752, 0.05508348, 0.07425221, 0.112591, 0.2494618, 0.3863309, 0.8749797, 1.363628", \
                        "0.01372862, 0.01541201, 0.01986254, 0.02772996, 0.03697036, 0.05511206, 0.07426847, 0.1126044, 0.2494678, 0.3863344, 0.8749814, 1.363629", \
                        "0.01835314, 0.02048939, 0.02662642, 0.03458121, 0.04217398, 0.05796388, 0.07531651, 0.1126151, 0.249479, 0.3863376, 0.8749849, 1.363631", \
                        "0.02256367, 0.02507873, 0.03229008, 0.04183476, 0.04925089, 0.06315329, 0.07897511, 0.1137606, 0.2494842, 0.3863557, 0.874989, 1.363634", \
                        "0.03077142, 0.03420059, 0.04371671, 0.05585923, 0.06545492, 0.07963039, 0.09253712, 0.1225398, 0.2496208, 0.3863813, 0.8749993, 1.363645", \
                        "0.03766614, 0.04184111, 0.05346434, 0.06816347, 0.07945279, 0.09589812, 0.1099008, 0.1361897, 0.2535145, 0.3864416, 0.8750137, 1.363662", \
                        "0.05123212, 0.05665407, 0.07222073, 0.09214608, 0.1072401, 0.1284935, 0.1459669, 0.1753693, 0.2754552, 0.3952239, 0.875082, 1.363728", \
                        "0.06325709, 0.06952831, 0.08796556, 0.1122505, 0.1307699, 0.1566294, 0.1774984, 0.2117832, 0.3081477, 0.4166569, 0.8752984, 1.363799", \
                        "0.07623205, 0.08320215, 0.1041409, 0.132507, 0.1544949, 0.1852627, 0.209911, 0.2497506, 0.3531838, 0.450736, 0.8820585, 1.363871", \
                        "0.08868442, 0.09617646, 0.1190655, 0.1507679, 0.175731, 0.2109686, 0.2391776, 0.284388, 0.3989529, 0.4915313, 0.8978329, 1.365108", \
                        "0.1127813, 0.1209806, 0.1467653, 0.183648, 0.2134793, 0.2563651, 0.2910172, 0.3463769, 0.4824318, 0.5836205, 0.9485651, 1.384922") ;
                }
                cell_fall (twinpin_delay_12x12) {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.01456352, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.185633, 0.29003, 0.66275, 1.03547") ;
                    values ("0.008509419, 0.009169567, 0.01138757, 0.0150232, 0.01847804, 0.02449103, 0.03043035, 0.04223654, 0.08421329, 0.1261381, 0.2757648, 0.4253763", \
                        "0.01101852, 0.01215721, 0.01544118, 0.0197073, 0.02319071, 0.02925903, 0.03523736, 0.04708942, 0.08912276, 0.1310654, 0.2807107, 0.4303276", \
                        "0.01353769, 0.01531964, 0.02047975, 0.02728845, 0.03260294, 0.04023895, 0.04653881, 0.05840724, 0.1004877, 0.1424525, 0.292124, 0.4417488", \
                        "0.01445837, 0.01682713, 0.02362922, 0.03260635, 0.03959377, 0.04966625, 0.05794289, 0.07158429, 0.1136662, 0.1556264, 0.3052992, 0.4549253", \
                        "0.01435082, 0.01722115, 0.02541989, 0.03620372, 0.0446198, 0.05672071, 0.06662614, 0.08294834, 0.1269337, 0.1688526, 0.3184953, 0.468116", \
                        "0.01212299, 0.01593105, 0.02681626, 0.041093, 0.05223785, 0.06821188, 0.08130428, 0.1027814, 0.157287, 0.1995503, 0.3490139, 0.4985761", \
                        "0.008362163, 0.0129516, 0.02606937, 0.0432798, 0.05671636, 0.07593655, 0.09169447, 0.1174783, 0.1826834, 0.2303477, 0.3796413, 0.5291225", \
                        "-0.003208951, 0.002852855, 0.02017154, 0.04294019, 0.06071926, 0.08618591, 0.1070464, 0.1411264, 0.2269113, 0.2891253, 0.4506274, 0.5997808", \
                        "-0.0168981, -0.009661147, 0.01107181, 0.03840173, 0.0597743, 0.09042524, 0.1155456, 0.1565832, 0.2596231, 0.3342067, 0.5215367, 0.6707847", \
                        "-0.03407601, -0.02571461, -0.001672259, 0.03014922, 0.05509171, 0.09092441, 0.1203167, 0.1683624, 0.2889167, 0.3758834, 0.5935777, 0.7530385", \
                        "-0.05219402, -0.04287489, -0.01597359, 0.01977707, 0.04786849, 0.0882852, 0.1214873, 0.175786, 0.3120309, 0.410202, 0.6553618, 0.8332192", \
                        "-0.09014966, -0.07926206, -0.0475588, -0.005090162, 0.02844236, 0.07683141, 0.1166639, 0.1819546, 0.3459522, 0.4640101, 0.7576926, 0.9696807") ;
                }
                fall_transition (twinpin_delay_12x12) {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.08780345, 0.122474, 0.2023925, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00178511, 0.00637323, 0.01456352, 0.0227538, 0.03737435, 0.0519949, 0.081236, 0.185633, 0.29003, 0.66275, 1.03547") ;
                    values ("0.002936739, 0.003483846, 0.00573305, 0.01005152, 0.01437458, 0.02209236, 0.02981207, 0.04525102, 0.1003737, 0.1554968, 0.3522979, 0.5490992", \
                        "0.005037952, 0.00578662, 0.007974351, 0.0111469, 0.0148693, 0.02212443, 0.02981993, 0.04525992, 0.1003762, 0.1554986, 0.3522991, 0.5491", \
                        "0.008776217, 0.009920442, 0.01315532, 0.01750906, 0.020998, 0.02647224, 0.03261468, 0.04624003, 0.100397, 0.1555126, 0.3523049, 0.5491038", \
                        "0.01241803, 0.01395261, 0.01817721, 0.02366923, 0.02809484, 0.03457259, 0.04000138, 0.05144505, 0.1008828, 0.1555418, 0.3523171, 0.5491105", \
                        "0.01564316, 0.01749355, 0.02259394, 0.02912502, 0.03429114, 0.0418026, 0.04826649, 0.05899791, 0.1039271, 0.155852, 0.3523268, 0.5491243", \
                        "0.02231062, 0.02477496, 0.03153326, 0.04010923, 0.04675576, 0.05637675, 0.06440382, 0.07794741, 0.1174963, 0.1630438, 0.3523779, 0.5491606", \
                        "0.02833737, 0.0313075, 0.03946515, 0.04978312, 0.05771104, 0.06910853, 0.07850614, 0.09429116, 0.1359859, 0.1765365, 0.3535606, 0.5492323", \
                        "0.04103793, 0.0449107, 0.05565748, 0.06928192, 0.07972792, 0.09459207, 0.1067707, 0.1269418, 0.1793809, 0.2196317, 0.3719969, 0.5525775", \
                        "0.05279799, 0.05738476, 0.0701953, 0.08655752, 0.09911584, 0.1169382, 0.1314895, 0.1553838, 0.2169839, 0.2633291, 0.4042538, 0.5699215", \
                        "0.06566472, 0.07089942, 0.08572779, 0.1048171, 0.1194848, 0.1403178, 0.1572865, 0.185044, 0.2559029, 0.3088049, 0.4510824, 0.6021486", \
                        "0.07805357, 0.08382707, 0.1003718, 0.1218689, 0.1384368, 0.1619545, 0.1811154, 0.2123881, 0.2917464, 0.3505074, 0.5049017, 0.6433468", \
                        "0.1020126, 0.1085849, 0.1279247, 0.1535524, 0.1734436, 0.2017259, 0.2247674, 0.2622868, 0.3567793, 0.4260771, 0.605791, 0.7421964") ;
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__xnor2_1") {
        area : 8.7584 ;
        pg_pin ("VGND") {
            pg_type : primary_ground ;
            voltage_name : "VGND" ;
        }
        pg_pin ("VNB") {
            pg_type : pwell ;
            voltage_name : "VNB" ;
        }
        pg_pin ("VPB") {
            pg_type : nwell ;
            voltage_name : "VPB" ;
        }
        pg_pin ("VPWR") {
            pg_type : primary_power ;
            voltage_name : "VPWR" ;
        }
        pin ("A") {
            direction : input ;
            capacitance : 0.003740021 ;
            rise_capacitance : 0.00381379 ;
            fall_capacitance : 0.003666252 ;
            rise_capacitance_range (0.003549538, 0.00382972) ;
            fall_capacitance_range (0.003370146, 0.003839711) ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("B") {
            direction : input ;
            capacitance : 0.003523023 ;
            rise_capacitance : 0.003396137 ;
            fall_capacitance : 0.003649909 ;
            rise_capacitance_range (0.002905782, 0.003460583) ;
            fall_capacitance_range (0.002913909, 0.003902979) ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
        }
        pin ("Y") {
            direction : output ;
            function : "(!A&!B) | (A&B)" ;
            max_capacitance : 0.0695901 ;
            related_power_pin : "VPWR" ;
            related_ground_pin : "VGND" ;
            timing () {
                related_pin : "A" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise (twinpin_delay_10x8) {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00113824, 0.001864705, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901") ;
                    values ("0.06728446, 0.07763592, 0.08915867, 0.1005251, 0.1514495, 0.2660136, 0.5256798, 1.116034", \
                        "0.07228002, 0.08270816, 0.09432929, 0.105788, 0.1569998, 0.2718293, 0.5316677, 1.122113", \
                        "0.08464708, 0.09500258, 0.1065996, 0.1180654, 0.1694276, 0.284565, 0.5446937, 1.135322", \
                        "0.1118681, 0.1221476, 0.133657, 0.1450516, 0.1962698, 0.3114868, 0.5719196, 1.162847", \
                        "0.1627628, 0.1760319, 0.1900622, 0.2032857, 0.2573234, 0.3725677, 0.6332345, 1.224503", \
                        "0.2094974, 0.2260375, 0.2431636, 0.2590253, 0.3221902, 0.4427715, 0.7036994, 1.295299", \
                        "0.2490348, 0.2687239, 0.2889314, 0.3074423, 0.379398, 0.5115483, 0.7741166, 1.365969", \
                        "0.2893931, 0.3123057, 0.3357611, 0.3571633, 0.4390511, 0.5845376, 0.855173, 1.44741", \
                        "0.326449, 0.3521337, 0.3784528, 0.4024566, 0.4937466, 0.6523146, 0.9360352, 1.528851", \
                        "0.3952184, 0.4253821, 0.4564159, 0.4847963, 0.5927436, 0.7763791, 1.091158, 1.691661") ;
                }
                rise_transition (twinpin_delay_10x8) {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00113824, 0.001864705, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901") ;
                    values ("0.04970398, 0.06300882, 0.0781567, 0.0933012, 0.1622048, 0.3188784, 0.6751836, 1.485806", \
                        "0.04970894, 0.06301629, 0.0781641, 0.09330808, 0.1622096, 0.3188816, 0.6751857, 1.485808", \
                        "0.04972684, 0.06303273, 0.07817218, 0.09332501, 0.1622222, 0.3188882, 0.6751878, 1.485809", \
                        "0.05260936, 0.06496553, 0.07927474, 0.09377117, 0.1622583, 0.318917, 0.6752017, 1.485814", \
                        "0.06982779, 0.08206658, 0.09555234, 0.1083531, 0.1697246, 0.3195464, 0.6752742, 1.485849", \
                        "0.08984894, 0.1030204, 0.1172653, 0.1309761, 0.1898668, 0.3295151, 0.6752971, 1.485924", \
                        "0.1091157, 0.1234021, 0.1386113, 0.1530762, 0.2140437, 0.3465879, 0.679794, 1.485953", \
                        "0.1297966, 0.1454868, 0.161981, 0.1774666, 0.2412306, 0.3723915, 0.6914795, 1.485961", \
                        "0.1487654, 0.1659094, 0.1837755, 0.2003995, 0.2674838, 0.4014727, 0.7081508, 1.486765", \
                        "0.1821656, 0.2021752, 0.222848, 0.2418856, 0.3165782, 0.4580854, 0.7532395, 1.500061") ;
                }
                cell_fall (twinpin_delay_10x8) {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00113824, 0.001864705, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901") ;
                    values ("0.02765584, 0.03171961, 0.03611139, 0.04036285, 0.05895394, 0.09995196, 0.1921516, 0.4012386", \
                        "0.0319923, 0.03610503, 0.04053234, 0.04480823, 0.06345335, 0.1044806, 0.1966928, 0.4057881", \
                        "0.04032543, 0.04469216, 0.04920342, 0.05351296, 0.07228508, 0.1134274, 0.2057029, 0.4148316", \
                        "0.05395947, 0.05957837, 0.06532514, 0.07063175, 0.09185756, 0.1338594, 0.2264291, 0.4357247", \
                        "0.07064323, 0.07916397, 0.0877894, 0.09561095, 0.1252663, 0.1772382, 0.2740212, 0.4840425", \
                        "0.07853451, 0.0898128, 0.1012196, 0.111546, 0.1503202, 0.2153936, 0.3260231, 0.5392122", \
                        "0.08049707, 0.0941554, 0.1079723, 0.1204621, 0.1672301, 0.2447273, 0.3705452, 0.5939441", \
                        "0.07842116, 0.0945164, 0.1107973, 0.1255153, 0.1805085, 0.2710483, 0.4145748, 0.6554443", \
                        "0.0732931, 0.09158486, 0.1100953, 0.1268226, 0.1892661, 0.2917284, 0.4523371, 0.7117717", \
                        "0.05723673, 0.0793826, 0.1018089, 0.1220848, 0.1977433, 0.3215513, 0.5137008, 0.8113878") ;
                }
                fall_transition (twinpin_delay_10x8) {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00113824, 0.001864705, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901") ;
                    values ("0.01680018, 0.02159997, 0.02694794, 0.03223388, 0.05603992, 0.1099872, 0.2327379, 0.5120343", \
                        "0.01683624, 0.02165791, 0.02701071, 0.0322988, 0.05607971, 0.1099995, 0.2327395, 0.5120351", \
                        "0.01832408, 0.02280646, 0.02788531, 0.03293372, 0.05617148, 0.1100247, 0.2327492, 0.5120391", \
                        "0.02531805, 0.03000732, 0.03507939, 0.03992478, 0.0609201, 0.1114711, 0.2327681, 0.5120547", \
                        "0.04137773, 0.04738612, 0.05357442, 0.05927806, 0.08217444, 0.1283915, 0.2385138, 0.5121529", \
                        "0.05773396, 0.06522929, 0.07281502, 0.07970656, 0.1061889, 0.1553746, 0.257716, 0.5166729", \
                        "0.07260869, 0.08139875, 0.09025242, 0.09823575, 0.1283662, 0.1816867, 0.2849707, 0.5288469", \
                        "0.08856376, 0.09867108, 0.1088267, 0.1179617, 0.1520316, 0.2104569, 0.3176096, 0.5504703", \
                        "0.1035741, 0.1148744, 0.1262157, 0.1363914, 0.1741387, 0.2376529, 0.3496914, 0.5781787", \
                        "0.1314648, 0.1449001, 0.1583675, 0.1704262, 0.2148967, 0.2881386, 0.4111887, 0.6440875") ;
                }
            }
            timing () {
                related_pin : "B" ;
                timing_sense : negative_unate ;
                timing_type : combinational ;
                cell_rise (twinpin_delay_10x8) {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00113824, 0.001864705, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901") ;
                    values ("0.05567923, 0.06622265, 0.07788464, 0.08934426, 0.1404684, 0.2551591, 0.5148921, 1.105279", \
                        "0.05916845, 0.06980048, 0.08158924, 0.0931729, 0.1447025, 0.2597752, 0.5197558, 1.110272", \
                        "0.07053718, 0.08101385, 0.0927256, 0.1042898, 0.1559736, 0.2714547, 0.5318352, 1.122608", \
                        "0.1000053, 0.1101131, 0.1215581, 0.1329454, 0.1842506, 0.2996608, 0.5603805, 1.151525", \
                        "0.1536178, 0.1688279, 0.1843278, 0.1984527, 0.2524861, 0.367062, 0.627401, 1.218707", \
                        "0.2006272, 0.2201329, 0.2400535, 0.2581803, 0.3268135, 0.446297, 0.7057472, 1.296696", \
                        "0.2404667, 0.2634092, 0.2868998, 0.3083167, 0.3893936, 0.525934, 0.7847999, 1.375072", \
                        "0.2815042, 0.3076907, 0.3346079, 0.3592134, 0.4526245, 0.6096259, 0.8765105, 1.465836", \
                        "0.3193045, 0.3482006, 0.3780162, 0.4053458, 0.5095053, 0.6848107, 0.9686884, 1.556966", \
                        "0.3889893, 0.4222811, 0.4568245, 0.4886387, 0.6108817, 0.8180448, 1.149249, 1.740046") ;
                }
                rise_transition (twinpin_delay_10x8) {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00113824, 0.001864705, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901") ;
                    values ("0.04962043, 0.06296841, 0.07813898, 0.09329453, 0.1622078, 0.3188814, 0.6751859, 1.485809", \
                        "0.04956256, 0.06294488, 0.07813189, 0.09329303, 0.1622091, 0.3188824, 0.6751863, 1.485809", \
                        "0.04902912, 0.06270375, 0.07803007, 0.09325882, 0.1622192, 0.3188885, 0.6751892, 1.48581", \
                        "0.05584713, 0.06711592, 0.08055114, 0.0944799, 0.1620896, 0.3189116, 0.6752025, 1.485814", \
                        "0.08012754, 0.09372302, 0.1075382, 0.1190736, 0.1743397, 0.3194557, 0.6752764, 1.485852", \
                        "0.1027629, 0.1192948, 0.1357725, 0.1506215, 0.2065026, 0.3345173, 0.675294, 1.485928", \
                        "0.1222671, 0.1416613, 0.1607956, 0.177866, 0.2416992, 0.3613937, 0.6801077, 1.485957", \
                        "0.1418124, 0.1642505, 0.186296, 0.2058507, 0.2777901, 0.4006302, 0.6973931, 1.485949", \
                        "0.1591267, 0.1843058, 0.2090543, 0.2309535, 0.3107855, 0.4437349, 0.7230591, 1.485982", \
                        "0.1894921, 0.2193367, 0.2487807, 0.2748837, 0.3695233, 0.5226091, 0.7916196, 1.502306") ;
                }
                cell_fall (twinpin_delay_10x8) {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00113824, 0.001864705, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901") ;
                    values ("0.02166235, 0.02577653, 0.03013039, 0.03432876, 0.05271446, 0.09343467, 0.1853709, 0.3942585", \
                        "0.02571854, 0.02999522, 0.03451687, 0.03882984, 0.05745229, 0.09831947, 0.190324, 0.3992437", \
                        "0.03254165, 0.03751065, 0.0425326, 0.04709185, 0.06610619, 0.1072917, 0.1994663, 0.4084663", \
                        "0.04162796, 0.04861574, 0.05543047, 0.06148062, 0.08439714, 0.1272871, 0.2200089, 0.4292826", \
                        "0.04901427, 0.06010698, 0.07080282, 0.08016493, 0.1137726, 0.1687846, 0.2670694, 0.4773399", \
                        "0.04817987, 0.06316443, 0.0775246, 0.09003256, 0.1344698, 0.2044364, 0.3180297, 0.5322476", \
                        "0.04259454, 0.06096891, 0.07851136, 0.09374649, 0.1475797, 0.2313065, 0.3613512, 0.5866971", \
                        "0.03274547, 0.05462521, 0.07544058, 0.09347639, 0.1569671, 0.2550101, 0.4039659, 0.6476658", \
                        "0.02058174, 0.0456184, 0.06939172, 0.08996139, 0.1622005, 0.2732896, 0.4403104, 0.7033455", \
                        "-0.007972752, 0.02258727, 0.05156415, 0.07660423, 0.164374, 0.2988006, 0.4989631, 0.801672") ;
                }
                fall_transition (twinpin_delay_10x8) {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00113824, 0.001864705, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901") ;
                    values ("0.01108322, 0.01595212, 0.0213717, 0.02671087, 0.05059779, 0.1044719, 0.2270563, 0.5061639", \
                        "0.01122827, 0.0160795, 0.02150183, 0.02684154, 0.05070349, 0.1045165, 0.2270668, 0.5061669", \
                        "0.01391419, 0.01814851, 0.02290301, 0.02787477, 0.05094736, 0.1046306, 0.2271059, 0.5061785", \
                        "0.02143165, 0.026179, 0.03118271, 0.03595049, 0.05655394, 0.1064147, 0.2272613, 0.5062211", \
                        "0.03780898, 0.04409081, 0.05040295, 0.05616601, 0.07886507, 0.1245857, 0.2334978, 0.5064688", \
                        "0.05453944, 0.06230449, 0.07006624, 0.07704241, 0.1034606, 0.1521038, 0.2534284, 0.51123", \
                        "0.07009293, 0.07899424, 0.08793733, 0.09597105, 0.1260023, 0.1788023, 0.2812678, 0.5237601", \
                        "0.08714581, 0.09707043, 0.1071342, 0.1162017, 0.1500281, 0.2079142, 0.3142044, 0.5457707", \
                        "0.1035227, 0.1142655, 0.125271, 0.1352404, 0.1724831, 0.2353648, 0.3465436, 0.5739024", \
                        "0.1346208, 0.1466808, 0.1592645, 0.1707649, 0.2140285, 0.2863158, 0.4084288, 0.6403366") ;
                }
            }
            timing () {
                related_pin : "A" ;
                timing_sense : positive_unate ;
                timing_type : combinational ;
                cell_rise (twinpin_delay_10x8) {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00113824, 0.001864705, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901") ;
                    values ("0.05236608, 0.05845903, 0.06480092, 0.070787, 0.0962275, 0.1518448, 0.2777428, 0.5645907", \
                        "0.05637618, 0.06246197, 0.0687987, 0.07478891, 0.1003035, 0.1560361, 0.2819912, 0.5688564", \
                        "0.06490497, 0.07091614, 0.07719267, 0.08316228, 0.1087654, 0.1647883, 0.2909669, 0.5779558", \
                        "0.0805462, 0.08673568, 0.09314521, 0.09920869, 0.1250823, 0.1814241, 0.3079072, 0.5950598", \
                        "0.1014681, 0.108115, 0.1148099, 0.1210288, 0.1472099, 0.2040703, 0.3311127, 0.6184504", \
                        "0.1136368, 0.1209526, 0.1280849, 0.1345734, 0.1611461, 0.2180149, 0.3454212, 0.6330623", \
                        "0.1193088, 0.1273777, 0.135028, 0.1418424, 0.1689507, 0.2258757, 0.3532746, 0.641323", \
                        "0.1210749, 0.1299898, 0.1383048, 0.145557, 0.1734491, 0.2305153, 0.3578818, 0.6461068", \
                        "0.1195265, 0.1292206, 0.1381969, 0.1459274, 0.1747569, 0.2320669, 0.3593993, 0.6476419", \
                        "0.1101919, 0.1212398, 0.1314247, 0.140109, 0.1711488, 0.2292556, 0.3565863, 0.6448351") ;
                }
                rise_transition (twinpin_delay_10x8) {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00113824, 0.001864705, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901") ;
                    values ("0.01705193, 0.02330602, 0.03050499, 0.03780406, 0.0717865, 0.1504313, 0.3301524, 0.7394073", \
                        "0.01709904, 0.02335609, 0.03055412, 0.03786433, 0.07186181, 0.1505215, 0.3302368, 0.7394678", \
                        "0.01726457, 0.02351392, 0.03066762, 0.03797247, 0.07192516, 0.1506038, 0.3303472, 0.7395854", \
                        "0.01848045, 0.02464814, 0.03171197, 0.03887816, 0.07234743, 0.1506754, 0.3304049, 0.7396532", \
                        "0.02126525, 0.02713318, 0.03383254, 0.04072354, 0.07349138, 0.1514505, 0.3307628, 0.7397191", \
                        "0.02467789, 0.03026695, 0.03660522, 0.04313317, 0.07472455, 0.1518185, 0.3311665, 0.7399962", \
                        "0.02794312, 0.0334886, 0.03958155, 0.04580479, 0.07622381, 0.1522451, 0.3314184, 0.740301", \
                        "0.03150309, 0.03713919, 0.04314321, 0.04909845, 0.07825666, 0.1529204, 0.3314958, 0.74057", \
                        "0.03470931, 0.04061915, 0.04661874, 0.05243984, 0.0805432, 0.1537661, 0.3316485, 0.7407315", \
                        "0.0403556, 0.04688115, 0.05321377, 0.05901177, 0.08562555, 0.1559414, 0.3321781, 0.7409554") ;
                }
                cell_fall (twinpin_delay_10x8) {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00113824, 0.001864705, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901") ;
                    values ("0.06132308, 0.06631605, 0.07139007, 0.0760857, 0.09544509, 0.1365706, 0.2286435, 0.4375908", \
                        "0.06676055, 0.0717455, 0.07681526, 0.08150964, 0.1008748, 0.1420102, 0.2340862, 0.443034", \
                        "0.08018867, 0.08513924, 0.09017997, 0.09485885, 0.1142218, 0.1553952, 0.2475122, 0.456483", \
                        "0.1115779, 0.1165007, 0.1215278, 0.1262068, 0.1456262, 0.1869182, 0.2791509, 0.488192", \
                        "0.1687478, 0.1742413, 0.1796723, 0.1846325, 0.2047511, 0.2466185, 0.3389822, 0.5480748", \
                        "0.2191324, 0.2254501, 0.2314499, 0.236765, 0.2576192, 0.2997803, 0.3926616, 0.601785", \
                        "0.2614782, 0.2685555, 0.2751716, 0.2809139, 0.3026101, 0.3451612, 0.4379597, 0.6475461", \
                        "0.3045667, 0.3124032, 0.3196582, 0.325906, 0.3486974, 0.3917802, 0.484547, 0.6943122", \
                        "0.3437158, 0.3522141, 0.3600486, 0.3667448, 0.3907086, 0.4343953, 0.5271831, 0.73682", \
                        "0.4146587, 0.4242605, 0.433066, 0.4405562, 0.4668076, 0.5119082, 0.6048704, 0.8142965") ;
                }
                fall_transition (twinpin_delay_10x8) {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00113824, 0.001864705, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901") ;
                    values ("0.01410825, 0.01872249, 0.02379917, 0.0288114, 0.05165476, 0.1047127, 0.2270654, 0.5061632", \
                        "0.01415428, 0.01874955, 0.02382205, 0.02883081, 0.05166262, 0.1047148, 0.2270663, 0.5061639", \
                        "0.01426483, 0.01888443, 0.0239561, 0.02894477, 0.05170769, 0.1047317, 0.2270749, 0.5061678", \
                        "0.01467744, 0.01923134, 0.0242774, 0.02921853, 0.05185317, 0.1047741, 0.2271051, 0.5061895", \
                        "0.01802742, 0.02229126, 0.02706562, 0.03181053, 0.05377772, 0.1058292, 0.2273495, 0.5062975", \
                        "0.02181058, 0.02599309, 0.03045267, 0.03493138, 0.05592339, 0.106971, 0.2281649, 0.5065907", \
                        "0.02520103, 0.02947387, 0.0338803, 0.03814669, 0.05826735, 0.108095, 0.2287079, 0.5070193", \
                        "0.02866903, 0.03306674, 0.03756739, 0.04176727, 0.06107602, 0.1095359, 0.2290623, 0.5074849", \
                        "0.03174585, 0.03635953, 0.04091581, 0.04513675, 0.06392649, 0.111077, 0.2295235, 0.5078116", \
                        "0.03702697, 0.04204226, 0.04682573, 0.05116804, 0.06948078, 0.114443, 0.2306281, 0.5080701") ;
                }
            }
            timing () {
                related_pin : "B" ;
                timing_sense : positive_unate ;
                timing_type : combinational ;
                cell_rise (twinpin_delay_10x8) {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00113824, 0.001864705, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901") ;
                    values ("0.04907667, 0.05517016, 0.06148081, 0.06741566, 0.09261246, 0.1479836, 0.2737849, 0.560661", \
                        "0.05304883, 0.05909041, 0.06535944, 0.07128234, 0.09656437, 0.1520827, 0.2779389, 0.564812", \
                        "0.06280743, 0.0687327, 0.07492719, 0.08083386, 0.1062886, 0.1622068, 0.2883237, 0.5752828", \
                        "0.07870165, 0.08480895, 0.09117188, 0.0972212, 0.1232173, 0.1795141, 0.3059885, 0.5931267", \
                        "0.09807337, 0.1045006, 0.1110196, 0.117115, 0.1430732, 0.2000287, 0.3272993, 0.614668", \
                        "0.108426, 0.1154937, 0.1223632, 0.1286452, 0.1547455, 0.2114902, 0.3391804, 0.6270435", \
                        "0.1125499, 0.1203818, 0.1277398, 0.1342891, 0.1607066, 0.2173254, 0.344851, 0.6333244", \
                        "0.112861, 0.1215255, 0.1295298, 0.1364757, 0.1634579, 0.2200214, 0.3473932, 0.6359951", \
                        "0.1101032, 0.1195067, 0.1281511, 0.1355544, 0.1632888, 0.2198957, 0.3471453, 0.6356498", \
                        "0.0987051, 0.1094066, 0.1191977, 0.1275176, 0.1571949, 0.2141863, 0.3412857, 0.6296556") ;
                }
                rise_transition (twinpin_delay_10x8) {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00113824, 0.001864705, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901") ;
                    values ("0.01709092, 0.02336881, 0.03059122, 0.0379117, 0.07194337, 0.1506294, 0.3303892, 0.7396602", \
                        "0.01711726, 0.02339617, 0.03061534, 0.03793273, 0.07194661, 0.1506303, 0.3303898, 0.7396606", \
                        "0.01736352, 0.02359398, 0.03077936, 0.03805424, 0.07197786, 0.1506329, 0.3303943, 0.7396626", \
                        "0.01862408, 0.02483178, 0.03205341, 0.03929105, 0.07271284, 0.1507496, 0.3304186, 0.7396689", \
                        "0.02144078, 0.02711442, 0.03376792, 0.04064815, 0.07360158, 0.151971, 0.3311118, 0.7397076", \
                        "0.02515459, 0.03036829, 0.03647502, 0.04288415, 0.07455011, 0.15205, 0.3317709, 0.7403148", \
                        "0.02863454, 0.03373156, 0.03949391, 0.04547298, 0.07581217, 0.1522982, 0.3319347, 0.7408419", \
                        "0.03225575, 0.03750512, 0.04303411, 0.04870947, 0.07759112, 0.1527881, 0.3318952, 0.7412092", \
                        "0.03552599, 0.04098513, 0.04656254, 0.052031, 0.07965434, 0.153444, 0.3319699, 0.7414168", \
                        "0.04132828, 0.04735314, 0.05318454, 0.05858681, 0.08437848, 0.1552367, 0.3323897, 0.7414912") ;
                }
                cell_fall (twinpin_delay_10x8) {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00113824, 0.001864705, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901") ;
                    values ("0.05851915, 0.06260407, 0.06694001, 0.07109319, 0.08912267, 0.1292188, 0.2206415, 0.4292602", \
                        "0.06346203, 0.06755689, 0.07190685, 0.0760762, 0.0941538, 0.1342821, 0.2257142, 0.4343303", \
                        "0.07627466, 0.08046009, 0.08487662, 0.08910556, 0.1073427, 0.1475772, 0.2390299, 0.4476337", \
                        "0.1054838, 0.1099004, 0.1145027, 0.118874, 0.1374558, 0.1779247, 0.269462, 0.4780521", \
                        "0.1554652, 0.16054, 0.1656974, 0.1704806, 0.1901525, 0.2315184, 0.3232865, 0.531826", \
                        "0.1995547, 0.2054344, 0.2111882, 0.216374, 0.2369425, 0.2787663, 0.3712054, 0.5798186", \
                        "0.2366972, 0.2433359, 0.2497218, 0.2553669, 0.2769161, 0.319257, 0.4116527, 0.6208704", \
                        "0.2747194, 0.2821015, 0.2891478, 0.2953164, 0.3181169, 0.3611369, 0.4535316, 0.6629656", \
                        "0.3095291, 0.3175528, 0.3251806, 0.3318171, 0.3559262, 0.3997114, 0.4921809, 0.7014444", \
                        "0.3732227, 0.3823181, 0.3909234, 0.3983818, 0.4250042, 0.4705981, 0.5634167, 0.772397") ;
                }
                fall_transition (twinpin_delay_10x8) {
                    index_1 ("0.01, 0.0230506, 0.0531329, 0.122474, 0.282311, 0.466527, 0.650743, 0.863057, 1.075371, 1.5") ;
                    index_2 ("0.0005, 0.00113824, 0.001864705, 0.00259117, 0.00589873, 0.0134283, 0.0305692, 0.0695901") ;
                    values ("0.01890478, 0.02370956, 0.02894936, 0.03407759, 0.05715266, 0.1102934, 0.2327536, 0.5120343", \
                        "0.0189882, 0.02377414, 0.02899425, 0.03411528, 0.05716444, 0.110295, 0.2327548, 0.5120351", \
                        "0.01924372, 0.02402044, 0.02919495, 0.03423419, 0.05721753, 0.1103086, 0.232761, 0.5120388", \
                        "0.01978652, 0.02461643, 0.02980147, 0.03486966, 0.05757444, 0.1103999, 0.2328052, 0.5120607", \
                        "0.01993702, 0.0247557, 0.02989616, 0.03489391, 0.05750384, 0.1102473, 0.2325917, 0.5121578", \
                        "0.02256125, 0.02737508, 0.03230571, 0.03707067, 0.05866592, 0.1100842, 0.2319974, 0.5117463", \
                        "0.02531956, 0.03030599, 0.03526383, 0.03990102, 0.0606872, 0.1107207, 0.2316519, 0.5110547", \
                        "0.02821925, 0.03348579, 0.03860463, 0.04327603, 0.06343005, 0.1119803, 0.2315132, 0.5108401", \
                        "0.03088977, 0.03642805, 0.04170943, 0.04649383, 0.06630918, 0.1135549, 0.2317358, 0.510711", \
                        "0.03564373, 0.04170463, 0.04739774, 0.05242104, 0.07220476, 0.1172955, 0.23276, 0.5102395") ;
                }
            }
        }
    }
}
