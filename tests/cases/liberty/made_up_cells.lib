/* Made-up cells for the writer and merge tests */
library ("made_up_cells") {
    cell ("sky130_fd_sc_hd__xnor2_1") {
        area : 8.7584;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0045;
            rise_capacitance : 0.0047;
            fall_capacitance : 0.0043;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("B") {
            direction : "input";
            capacitance : 0.0046;
            rise_capacitance : 0.0047;
            fall_capacitance : 0.0045;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Y") {
            direction : "output";
            function : "(!A&!B) | (A&B)";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.0696;
            max_transition : 1.5;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!B";
                sdf_cond : "B == 1'b0";
                cell_rise ("fsig_delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.0025, 0.006, 0.013, 0.03, 0.07");
                    values ("0.0418389, 0.0455298, 0.05585, 0.0786968, 0.122921, 0.227956, 0.471266", \
                        "0.0446798, 0.0486777, 0.0596069, 0.0833636, 0.1288, 0.235796, 0.482133", \
                        "0.05245, 0.0570569, 0.0691943, 0.0947564, 0.142596, 0.253484, 0.505829", \
                        "0.0646069, 0.0699, 0.0833991, 0.110996, 0.161544, 0.276818, 0.535933", \
                        "0.08795, 0.0942137, 0.109639, 0.140113, 0.194492, 0.315968, 0.584657", \
                        "0.155599, 0.163789, 0.183034, 0.219218, 0.281198, 0.41498, 0.702666", \
                        "0.374859, 0.386884, 0.41374, 0.461295, 0.538414, 0.696706, 1.02223");
                }
                cell_fall ("fsig_delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.0025, 0.006, 0.013, 0.03, 0.07");
                    values ("0.0330916, 0.0361974, 0.04495, 0.0644476, 0.102341, 0.192592, 0.402075", \
                        "0.0348474, 0.0381833, 0.0473926, 0.0675727, 0.106375, 0.198097, 0.40985", \
                        "0.03955, 0.0433426, 0.0534582, 0.0749923, 0.115597, 0.210238, 0.426496", \
                        "0.0467926, 0.0511, 0.0622368, 0.0852969, 0.127933, 0.225863, 0.4472", \
                        "0.06055, 0.0655853, 0.0781664, 0.103385, 0.148894, 0.251476, 0.479993", \
                        "0.100037, 0.106516, 0.121963, 0.151463, 0.202674, 0.314485, 0.55725", \
                        "0.226982, 0.236338, 0.257492, 0.295521, 0.358085, 0.488279, 0.759422");
                }
                rise_transition ("fsig_delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.0025, 0.006, 0.013, 0.03, 0.07");
                    values ("0.0363597, 0.0477785, 0.081, 0.156821, 0.306442, 0.666553, 1.5086", \
                        "0.0408785, 0.0527193, 0.0867782, 0.16385, 0.315137, 0.677944, 1.52416", \
                        "0.0534, 0.0660782, 0.101798, 0.181353, 0.335945, 0.704103, 1.55858", \
                        "0.0731782, 0.0868, 0.124393, 0.206744, 0.365061, 0.739249, 1.60303", \
                        "0.1114, 0.126356, 0.166597, 0.252905, 0.416489, 0.799206, 1.67615", \
                        "0.222793, 0.240397, 0.285891, 0.380049, 0.554085, 0.953722, 1.85679", \
                        "0.585525, 0.608403, 0.664361, 0.774155, 0.969007, 1.40235, 2.35744");
                }
                fall_transition ("fsig_delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.0025, 0.006, 0.013, 0.03, 0.07");
                    values ("0.0190652, 0.0234136, 0.0358, 0.0636222, 0.117981, 0.247924, 0.55032", \
                        "0.0215136, 0.0261305, 0.0390497, 0.0676681, 0.123087, 0.254746, 0.559792", \
                        "0.0282, 0.0333497, 0.0473262, 0.0775244, 0.135047, 0.270111, 0.580413", \
                        "0.0386497, 0.0444, 0.059568, 0.0915464, 0.151439, 0.290341, 0.606566", \
                        "0.0587, 0.0652995, 0.0821525, 0.116649, 0.179893, 0.324222, 0.648825", \
                        "0.116768, 0.125052, 0.145249, 0.184741, 0.254636, 0.409732, 0.750958", \
                        "0.30487, 0.316511, 0.343366, 0.392808, 0.47595, 0.652492, 1.02683");
                }
            }
            timing () {
                related_pin : "A";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "B";
                sdf_cond : "B == 1'b1";
                cell_rise ("fsig_delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.0025, 0.006, 0.013, 0.03, 0.07");
                    values ("0.0789625, 0.082946, 0.09405, 0.118571, 0.165962, 0.278388, 0.538612", \
                        "0.081596, 0.0859249, 0.097714, 0.123259, 0.172012, 0.286645, 0.550275", \
                        "0.08865, 0.093664, 0.106812, 0.134388, 0.185846, 0.304857, 0.575245", \
                        "0.099514, 0.1053, 0.11998, 0.149845, 0.20435, 0.328295, 0.606299", \
                        "0.12015, 0.127028, 0.143875, 0.176977, 0.235791, 0.366714, 0.655489", \
                        "0.17938, 0.188425, 0.20957, 0.249095, 0.31646, 0.461227, 0.771375", \
                        "0.369798, 0.383157, 0.412864, 0.465181, 0.549578, 0.721919, 1.07463");
                }
                cell_fall ("fsig_delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.0025, 0.006, 0.013, 0.03, 0.07");
                    values ("0.086318, 0.0894811, 0.0985, 0.118773, 0.158401, 0.25316, 0.473729", \
                        "0.0882811, 0.0916361, 0.101036, 0.121877, 0.162262, 0.258247, 0.480708", \
                        "0.0937, 0.0974355, 0.10759, 0.12956, 0.171448, 0.269865, 0.49608", \
                        "0.102236, 0.1064, 0.117406, 0.140647, 0.184228, 0.285386, 0.515833", \
                        "0.1187, 0.123471, 0.13568, 0.160721, 0.206695, 0.31173, 0.548161", \
                        "0.166606, 0.17258, 0.187178, 0.215786, 0.266511, 0.379237, 0.627541", \
                        "0.322393, 0.330765, 0.350119, 0.385834, 0.446021, 0.574066, 0.846019");
                }
                rise_transition ("fsig_delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.0025, 0.006, 0.013, 0.03, 0.07");
                    values ("0.0318361, 0.0380623, 0.0558, 0.095646, 0.173502, 0.359621, 0.792758", \
                        "0.0360623, 0.0426721, 0.0611711, 0.102154, 0.181525, 0.370095, 0.807017", \
                        "0.0478, 0.0551711, 0.0751803, 0.118421, 0.200795, 0.39423, 0.838661", \
                        "0.0663711, 0.0746, 0.0963114, 0.142095, 0.227856, 0.426772, 0.879666", \
                        "0.1023, 0.111742, 0.135861, 0.185241, 0.27579, 0.48246, 0.947322", \
                        "0.207111, 0.218961, 0.247855, 0.304372, 0.404423, 0.626474, 1.11508", \
                        "0.548686, 0.56533, 0.603737, 0.674468, 0.793442, 1.04613, 1.58204");
                }
                fall_transition ("fsig_delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.0025, 0.006, 0.013, 0.03, 0.07");
                    values ("0.0254444, 0.0293649, 0.04075, 0.0666984, 0.117861, 0.240928, 0.528583", \
                        "0.0278149, 0.0318889, 0.0435784, 0.0699818, 0.12175, 0.245798, 0.534967", \
                        "0.03455, 0.0389284, 0.0512221, 0.0785282, 0.131498, 0.257492, 0.549664", \
                        "0.0453784, 0.0501, 0.0630746, 0.091398, 0.145722, 0.273909, 0.569466", \
                        "0.06655, 0.0717569, 0.0856943, 0.115456, 0.171696, 0.302984, 0.603329", \
                        "0.128875, 0.135044, 0.150892, 0.183509, 0.243549, 0.38099, 0.690833", \
                        "0.333504, 0.341592, 0.361245, 0.399547, 0.467157, 0.616853, 0.945615");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                when : "!A";
                sdf_cond : "A == 1'b0";
                cell_rise ("fsig_delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.0025, 0.006, 0.013, 0.03, 0.07");
                    values ("0.0378152, 0.0415136, 0.05195, 0.0752222, 0.120481, 0.228324, 0.47872", \
                        "0.0406636, 0.0446305, 0.0555997, 0.0796681, 0.125987, 0.235546, 0.488592", \
                        "0.04855, 0.0530497, 0.0650762, 0.0907244, 0.139147, 0.252111, 0.510413", \
                        "0.0609997, 0.0661, 0.079318, 0.106746, 0.157539, 0.274341, 0.538566", \
                        "0.08505, 0.0909995, 0.105902, 0.135849, 0.189993, 0.312222, 0.584825", \
                        "0.155118, 0.162752, 0.180999, 0.215941, 0.276736, 0.409732, 0.698958", \
                        "0.38322, 0.394211, 0.419116, 0.464008, 0.53805, 0.692492, 1.01483");
                }
                cell_fall ("fsig_delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.0025, 0.006, 0.013, 0.03, 0.07");
                    values ("0.0312416, 0.0343974, 0.0433, 0.0631476, 0.101741, 0.193692, 0.407175", \
                        "0.0330974, 0.0364833, 0.0458426, 0.0663727, 0.105875, 0.199297, 0.41505", \
                        "0.0381, 0.0419426, 0.0522082, 0.0740923, 0.115397, 0.211738, 0.431996", \
                        "0.0458426, 0.0502, 0.0614868, 0.0848969, 0.128233, 0.227863, 0.4532", \
                        "0.0606, 0.0656853, 0.0784164, 0.103985, 0.150194, 0.254476, 0.486993", \
                        "0.103087, 0.109616, 0.125213, 0.155063, 0.206974, 0.320485, 0.56725", \
                        "0.240032, 0.249438, 0.270742, 0.309121, 0.372385, 0.504279, 0.779422");
                }
                rise_transition ("fsig_delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.0025, 0.006, 0.013, 0.03, 0.07");
                    values ("0.0351333, 0.0462947, 0.07865, 0.152295, 0.297382, 0.646185, 1.46115", \
                        "0.0396447, 0.0512666, 0.0845353, 0.159545, 0.306449, 0.658194, 1.4777", \
                        "0.05205, 0.0645853, 0.0996664, 0.177385, 0.327894, 0.685476, 1.51399", \
                        "0.0715353, 0.0851, 0.122224, 0.202994, 0.357567, 0.721727, 1.5604", \
                        "0.10905, 0.124071, 0.164083, 0.249169, 0.409488, 0.782952, 1.63599", \
                        "0.218024, 0.235933, 0.281676, 0.375327, 0.547047, 0.938969, 1.8205", \
                        "0.571913, 0.595576, 0.652735, 0.763442, 0.957871, 1.38656, 2.32484");
                }
                fall_transition ("fsig_delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.0025, 0.006, 0.013, 0.03, 0.07");
                    values ("0.0182889, 0.0226298, 0.0349, 0.0622968, 0.115621, 0.242756, 0.538066", \
                        "0.0209298, 0.0255777, 0.0384569, 0.0667636, 0.1213, 0.250396, 0.548733", \
                        "0.0281, 0.0333569, 0.0474443, 0.0775564, 0.134496, 0.267484, 0.571829", \
                        "0.0392569, 0.0452, 0.0606491, 0.0927959, 0.152444, 0.289818, 0.600933", \
                        "0.0606, 0.0675137, 0.0848885, 0.119913, 0.183392, 0.326968, 0.647657", \
                        "0.122249, 0.131089, 0.152284, 0.193018, 0.264098, 0.41998, 0.759666", \
                        "0.321509, 0.334184, 0.36299, 0.415095, 0.501314, 0.681706, 1.05923");
                }
            }
            timing () {
                related_pin : "B";
                timing_sense : "positive_unate";
                timing_type : "combinational";
                when : "A";
                sdf_cond : "A == 1'b1";
                cell_rise ("fsig_delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.0025, 0.006, 0.013, 0.03, 0.07");
                    values ("0.0765889, 0.0804298, 0.0912, 0.115097, 0.161421, 0.271556, 0.526866", \
                        "0.0790298, 0.0831777, 0.0945569, 0.119364, 0.1669, 0.278996, 0.537333", \
                        "0.0856, 0.0903569, 0.102944, 0.129556, 0.179496, 0.295484, 0.559829", \
                        "0.0957569, 0.1012, 0.115149, 0.143796, 0.196444, 0.316818, 0.587933", \
                        "0.1151, 0.121514, 0.137389, 0.168913, 0.225392, 0.351968, 0.632657", \
                        "0.170749, 0.179089, 0.198784, 0.236018, 0.300098, 0.43898, 0.738666", \
                        "0.350009, 0.362184, 0.38949, 0.438095, 0.517314, 0.680706, 1.01823");
                }
                cell_fall ("fsig_delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.0025, 0.006, 0.013, 0.03, 0.07");
                    values ("0.0886916, 0.0919974, 0.10135, 0.122248, 0.162941, 0.259992, 0.485475", \
                        "0.0908474, 0.0943833, 0.104193, 0.125773, 0.167375, 0.265897, 0.49365", \
                        "0.09675, 0.100743, 0.111458, 0.134392, 0.177797, 0.279238, 0.511496", \
                        "0.105993, 0.1105, 0.122237, 0.146697, 0.192133, 0.296863, 0.5342", \
                        "0.12375, 0.128985, 0.142166, 0.168785, 0.217094, 0.326476, 0.570993", \
                        "0.175237, 0.181916, 0.197963, 0.228863, 0.282874, 0.401485, 0.66025", \
                        "0.342182, 0.351738, 0.373492, 0.412921, 0.478285, 0.615279, 0.902422");
                }
                rise_transition ("fsig_delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.0025, 0.006, 0.013, 0.03, 0.07");
                    values ("0.0328597, 0.0390785, 0.0567, 0.0961206, 0.172942, 0.356253, 0.782303", \
                        "0.0370785, 0.0437193, 0.0621782, 0.10285, 0.181337, 0.367344, 0.797558", \
                        "0.0487, 0.0561782, 0.0762984, 0.119453, 0.201245, 0.392603, 0.831077", \
                        "0.0669782, 0.0754, 0.0973925, 0.143344, 0.228861, 0.426249, 0.874033", \
                        "0.1022, 0.111956, 0.136597, 0.186505, 0.277289, 0.483206, 0.944154", \
                        "0.204593, 0.216997, 0.246891, 0.304649, 0.405885, 0.628722, 1.11579", \
                        "0.537325, 0.555003, 0.595361, 0.668755, 0.790807, 1.04735, 1.58644");
                }
                fall_transition ("fsig_delay_7x7") {
                    index_1 ("0.01, 0.02, 0.05, 0.1, 0.2, 0.5, 1.5");
                    index_2 ("0.0005, 0.001, 0.0025, 0.006, 0.013, 0.03, 0.07");
                    values ("0.026718, 0.0306811, 0.0421, 0.067973, 0.118801, 0.24076, 0.525329", \
                        "0.0292811, 0.0334361, 0.0452355, 0.0716772, 0.123262, 0.246447, 0.532908", \
                        "0.0365, 0.0410355, 0.0535902, 0.0811603, 0.134248, 0.259865, 0.55008", \
                        "0.0480355, 0.053, 0.0664057, 0.0952474, 0.150028, 0.278386, 0.572833", \
                        "0.0705, 0.0760711, 0.0906803, 0.121321, 0.178495, 0.31073, 0.611161", \
                        "0.136406, 0.14318, 0.160178, 0.194386, 0.256311, 0.396237, 0.708541", \
                        "0.352193, 0.361365, 0.383119, 0.424434, 0.495821, 0.651066, 0.987019");
                }
            }
        }
    }
    cell ("sky130_fd_sc_hd__einvp_2") {
        area : 8.7584;
        pg_pin ("VGND") {
            pg_type : "primary_ground";
            voltage_name : "VGND";
        }
        pg_pin ("VNB") {
            pg_type : "pwell";
            voltage_name : "VNB";
        }
        pg_pin ("VPB") {
            pg_type : "nwell";
            voltage_name : "VPB";
        }
        pg_pin ("VPWR") {
            pg_type : "primary_power";
            voltage_name : "VPWR";
        }
        pin ("A") {
            direction : "input";
            capacitance : 0.0043;
            rise_capacitance : 0.0045;
            fall_capacitance : 0.0041;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("TE") {
            direction : "input";
            capacitance : 0.0036;
            rise_capacitance : 0.0036;
            fall_capacitance : 0.0037;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
        }
        pin ("Z") {
            direction : "output";
            capacitance : 0.0024;
            function : "(!A)";
            three_state : "!TE";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : 0.1355;
            max_transition : 1.2;
            timing () {
                related_pin : "A";
                timing_sense : "negative_unate";
                timing_type : "combinational";
                cell_rise ("fsig_delay_4x4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.003, 0.01, 0.04, 0.13");
                    values ("0.0741295, 0.1769, 0.6089, 1.89235", \
                        "0.101888, 0.21346, 0.664921, 1.97962", \
                        "0.197157, 0.32464, 0.811279, 2.18246", \
                        "0.412674, 0.561227, 1.09445, 2.54043");
                }
                cell_fall ("fsig_delay_4x4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.003, 0.01, 0.04, 0.13");
                    values ("0.0345386, 0.0802, 0.2712, 0.837228", \
                        "0.0512603, 0.101811, 0.303623, 0.887009", \
                        "0.109965, 0.169355, 0.390711, 1.00548", \
                        "0.244141, 0.315237, 0.562474, 1.21879");
                }
                rise_transition ("fsig_delay_4x4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.003, 0.01, 0.04, 0.13");
                    values ("0.0895772, 0.2411, 0.8811, 2.78716", \
                        "0.129321, 0.290623, 0.952246, 2.89302", \
                        "0.27473, 0.453711, 1.15442, 3.15795", \
                        "0.613082, 0.815474, 1.56795, 3.65459");
                }
                fall_transition ("fsig_delay_4x4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.003, 0.01, 0.04, 0.13");
                    values ("0.0358863, 0.0967, 0.3517, 1.10833", \
                        "0.0582923, 0.124974, 0.392947, 1.17041", \
                        "0.139138, 0.216426, 0.507853, 1.32297", \
                        "0.326149, 0.417485, 0.739969, 1.60495");
                }
            }
            timing () {
                related_pin : "TE";
                timing_sense : "positive_unate";
                timing_type : "three_state_enable";
                cell_rise ("fsig_delay_4x4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.003, 0.01, 0.04, 0.13");
                    values ("0.130882, 0.2367, 0.6827, 2.00954", \
                        "0.155656, 0.269298, 0.732596, 2.08721", \
                        "0.240784, 0.368569, 0.863137, 2.26796", \
                        "0.433466, 0.57998, 1.11596, 2.58727");
                }
                cell_fall ("fsig_delay_4x4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.003, 0.01, 0.04, 0.13");
                    values ("0.0345909, 0.0791, 0.2661, 0.821522", \
                        "0.0492282, 0.0976491, 0.293298, 0.862607", \
                        "0.101792, 0.157284, 0.368569, 0.96298", \
                        "0.223133, 0.28799, 0.51998, 1.14764");
                }
                rise_transition ("fsig_delay_4x4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.003, 0.01, 0.04, 0.13");
                    values ("0.0995249, 0.2522, 0.8962, 2.81286", \
                        "0.141353, 0.304785, 0.97257, 2.92742", \
                        "0.292903, 0.475782, 1.18656, 3.21045", \
                        "0.64409, 0.852722, 1.62044, 3.73575");
                }
                fall_transition ("fsig_delay_4x4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.003, 0.01, 0.04, 0.13");
                    values ("0.0359386, 0.0956, 0.3466, 1.09263", \
                        "0.0562603, 0.120811, 0.382623, 1.14601", \
                        "0.130965, 0.204355, 0.485711, 1.28048", \
                        "0.305141, 0.390237, 0.697474, 1.53379");
                }
            }
            timing () {
                related_pin : "TE";
                timing_sense : "negative_unate";
                timing_type : "three_state_disable";
                cell_rise ("fsig_delay_4x4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.003, 0.01, 0.04, 0.13");
                    values ("0.0153243, 0.0156, 0.0165, 0.0187817", \
                        "0.0165796, 0.0171487, 0.0186974, 0.0220205", \
                        "0.0212219, 0.0223213, 0.0250426, 0.0302485", \
                        "0.0320725, 0.0338742, 0.0381485, 0.0458476");
                }
                cell_fall ("fsig_delay_4x4") {
                    index_1 ("0.01, 0.1, 0.5, 1.5");
                    index_2 ("0.003, 0.01, 0.04, 0.13");
                    values ("0.0983395, 0.0985, 0.099, 0.100221", \
                        "0.100376, 0.100732, 0.101665, 0.10358", \
                        "0.108805, 0.109514, 0.111228, 0.114399", \
                        "0.129372, 0.130549, 0.133299, 0.138132");
                }
                rise_transition ("scalar") {
                    values ("0");
                }
                fall_transition ("scalar") {
                    values ("0");
                }
            }
        }
    }
}
