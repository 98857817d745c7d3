/* The old ideal-source tables (tests/test_lib_inuse.sh, tests/cases/lib/inuse.cases: old_ideal must FAIL): lutmux4_1's
   S0->X and S1->X cell_rise and cell_fall of views/sky130_mz_ef__ss_100C_1v60.lib at commit 4eae9ef (before issue 14:
   ideal sources on every data pin), the library header kept, everything else of the cell dropped. */
library ("sky130_mz_ef__ss_100C_1v60") {
  technology (cmos);
  delay_model : table_lookup;
  bus_naming_style : "%s[%d]";
  time_unit : "1ns";
  voltage_unit : "1V";
  leakage_power_unit : "1nW";
  current_unit : "1mA";
  pulling_resistance_unit : "1kohm";
  capacitive_load_unit (1.0000000000, pf);
  revision : 1.0000000000;
  default_cell_leakage_power : 0.0000000000;
  default_fanout_load : 1.0000000000;
  default_inout_pin_cap : 0.0000000000;
  default_input_pin_cap : 0.0000000000;
  default_max_transition : 1.5000000000;
  default_output_pin_cap : 0.0000000000;
  default_leakage_power_density : 0.0000000000;
  default_operating_conditions : ss_100C_1v60;
  voltage_map (VGND, 0.0000000000);
  voltage_map (VNB, 0.0000000000);
  voltage_map (VPB, 1.6000000000);
  voltage_map (VPWR, 1.6000000000);
  input_threshold_pct_fall : 50.000000000;
  input_threshold_pct_rise : 50.000000000;
  output_threshold_pct_fall : 50.000000000;
  output_threshold_pct_rise : 50.000000000;
  slew_derate_from_library : 1.0000000000;
  slew_lower_threshold_pct_fall : 20.000000000;
  slew_lower_threshold_pct_rise : 20.000000000;
  slew_upper_threshold_pct_fall : 80.000000000;
  slew_upper_threshold_pct_rise : 80.000000000;
  nom_process : 1.0000000000;
  nom_temperature : 100.0000000000;
  nom_voltage : 1.6000000000;
  operating_conditions ("ss_100C_1v60") {
    voltage : 1.6000000000;
    process : 1.0000000000;
    temperature : 100.0000000000;
    tree_type : balanced_tree;
  }
  power_lut_template ("power_inputs_1") {
    variable_1 : input_transition_time;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
  }
  power_lut_template ("power_outputs_1") {
    variable_1 : input_transition_time;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("constraint_3_0_1") {
    variable_1 : related_pin_transition;
    index_1 ("1, 2, 3");
  }
  lu_table_template ("del_1_7_7") {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("1, 2, 3, 4, 5, 6, 7");
    index_2 ("1, 2, 3, 4, 5, 6, 7");
  }
  lu_table_template ("vio_3_3_1") {
    variable_1 : related_pin_transition;
    variable_2 : constrained_pin_transition;
    index_1 ("1, 2, 3");
    index_2 ("1, 2, 3");
  }
  cell ("sky130_mz_ef__lutmux4_1") {
    area : 28.7712000000;
    pin ("X") {
      direction : output;
      function : "(A0&!S0&!S1) | (A1&S0&!S1) | (A2&!S0&S1) | (A3&S0&S1)";
      max_capacitance : 0.0969000000;
      max_transition : 1.4987994045;
      power_down_function : "(!VPWR + VGND)";
      related_ground_pin : VGND;
      related_power_pin : VPWR;
      timing () {
        related_pin : S0;
        timing_sense : non_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
          index_2 ("0.0005000000, 0.0013248540, 0.0035104760, 0.0093017370, 0.0246468900, 0.0653070500, 0.1730446000");
          values ("0.4989766667, 0.5102186667, 0.5341416667, 0.5833266667, 0.6929326667, 0.9691306667, 1.7026166667", "0.5037921667, 0.5150481667, 0.5389771667, 0.5882601667, 0.6980061667, 0.9740671667, 1.7038211667", "0.5164005833, 0.5276565833, 0.5515855833, 0.6009095833, 0.7107225833, 0.9871725833, 1.7162825833", "0.5487423333, 0.5599953333, 0.5839343333, 0.6332873333, 0.7431363333, 1.0199283333, 1.7506383333", "0.6275898333, 0.6388478333, 0.6628048333, 0.7121618333, 0.8220008333, 1.0990308333, 1.8313908333", "0.8033241667, 0.8145941667, 0.8385241667, 0.8878741667, 0.9977241667, 1.2747441667, 2.0070041667", "1.1014700000, 1.1127400000, 1.1366800000, 1.1860300000, 1.2958900000, 1.5729500000, 2.3054900000");
        }
        cell_rise ("del_1_7_7") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
          index_2 ("0.0005000000, 0.0013248540, 0.0035104760, 0.0093017370, 0.0246468900, 0.0653070500, 0.1730446000");
          values ("0.5368416667, 0.5484006667, 0.5751236667, 0.6397876667, 0.8070166667, 1.2469566667, 2.4143466667", "0.5428591667, 0.5544411667, 0.5811861667, 0.6459631667, 0.8133481667, 1.2528811667, 2.4166711667", "0.5572955833, 0.5688845833, 0.5956465833, 0.6604755833, 0.8279605833, 1.2680425833, 2.4308325833", "0.5917653333, 0.6033603333, 0.6301333333, 0.6949963333, 0.8625323333, 1.3030183333, 2.4673783333", "0.6731378333, 0.6847468333, 0.7115348333, 0.7764008333, 0.9439408333, 1.3846408333, 2.5503408333", "0.8610641667, 0.8726741667, 0.8994541667, 0.9643141667, 1.1318441667, 1.5726941667, 2.7396941667", "1.2587300000, 1.2704800000, 1.2974200000, 1.3623300000, 1.5298900000, 1.9706700000, 3.1362300000");
        }
      }
      timing () {
        related_pin : S1;
        timing_sense : non_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
          index_2 ("0.0005000000, 0.0013248540, 0.0035104760, 0.0093017370, 0.0246468900, 0.0653070500, 0.1730446000");
          values ("0.3797116667, 0.3909136667, 0.4147636667, 0.4638536667, 0.5734036667, 0.8495496667, 1.5832266667", "0.3845151667, 0.3957311667, 0.4195851667, 0.4687691667, 0.5784261667, 0.8544581667, 1.5842411667", "0.3976175833, 0.4088295833, 0.4326965833, 0.4819205833, 0.5916455833, 0.8680195833, 1.5968625833", "0.4309743333, 0.4421863333, 0.4660623333, 0.5153243333, 0.6250933333, 0.9018383333, 1.6322383333", "0.5102018333, 0.5214248333, 0.5453178333, 0.5945868333, 0.7043538333, 0.9813208333, 1.7131308333", "0.6614141667, 0.6726441667, 0.6965341667, 0.7458041667, 0.8555741667, 1.1326241667, 1.8647141667", "0.9022700000, 0.9134900000, 0.9373900000, 0.9866600000, 1.0964500000, 1.3734700000, 2.1056800000");
        }
        cell_rise ("del_1_7_7") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
          index_2 ("0.0005000000, 0.0013248540, 0.0035104760, 0.0093017370, 0.0246468900, 0.0653070500, 0.1730446000");
          values ("0.3812066667, 0.3927656667, 0.4194806667, 0.4841676667, 0.6515236667, 1.0927866667, 2.2632166667", "0.3877341667, 0.3993181667, 0.4260751667, 0.4909031667, 0.6583541667, 1.0987611667, 2.2630211667", "0.4014095833, 0.4129985833, 0.4397655833, 0.5046165833, 0.6720625833, 1.1115525833, 2.2671325833", "0.4295093333, 0.4411013333, 0.4678703333, 0.5327323333, 0.7002413333, 1.1404783333, 2.3021983333", "0.4890688333, 0.5006678333, 0.5274448333, 0.5923198333, 0.7598348333, 1.2007108333, 2.3687108333", "0.6500841667, 0.6615541667, 0.6881341667, 0.7528441667, 0.9202341667, 1.3609541667, 2.5277041667", "0.9693200000, 0.9812000000, 1.0082400000, 1.0731200000, 1.2406000000, 1.6814800000, 2.8481100000");
        }
      }
    }
  }
}
