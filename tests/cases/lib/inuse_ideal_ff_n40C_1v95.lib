/* The old ideal-source tables (tests/test_lib_inuse.sh, tests/cases/lib/inuse.cases: old_ideal must FAIL): lutmux4_1's
   S0->X and S1->X cell_rise and cell_fall of views/sky130_mz_ef__ff_n40C_1v95.lib at commit 4eae9ef (before issue 14:
   ideal sources on every data pin), the library header kept, everything else of the cell dropped. */
library ("sky130_mz_ef__ff_n40C_1v95") {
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
  default_operating_conditions : ff_n40C_1v95;
  voltage_map (VGND, 0.0000000000);
  voltage_map (VNB, 0.0000000000);
  voltage_map (VPB, 1.9500000000);
  voltage_map (VPWR, 1.9500000000);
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
  nom_temperature : -40.0000000000;
  nom_voltage : 1.9500000000;
  operating_conditions ("ff_n40C_1v95") {
    voltage : 1.9500000000;
    process : 1.0000000000;
    temperature : -40.0000000000;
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
      max_capacitance : 0.1487000000;
      max_transition : 1.4991819263;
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
          values ("0.1851486667, 0.1903826667, 0.2013126667, 0.2235236667, 0.2722216667, 0.3939726667, 0.7176286667", "0.1893891667, 0.1946231667, 0.2055591667, 0.2277851667, 0.2765751667, 0.3984601667, 0.7212711667", "0.2014695833, 0.2067035833, 0.2176445833, 0.2398885833, 0.2887565833, 0.4108055833, 0.7335875833", "0.2317373333, 0.2369733333, 0.2479223333, 0.2701823333, 0.3190973333, 0.4412533333, 0.7640963333", "0.2949678333, 0.3001938333, 0.3111418333, 0.3334028333, 0.3822538333, 0.5042828333, 0.8262608333", "0.3971541667, 0.4023861667, 0.4133461667, 0.4356151667, 0.4844341667, 0.6065441667, 0.9298341667", "0.5649600000, 0.5702000000, 0.5811800000, 0.6034700000, 0.6523200000, 0.7744400000, 1.0975800000");
        }
        cell_rise ("del_1_7_7") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
          index_2 ("0.0005000000, 0.0013248540, 0.0035104760, 0.0093017370, 0.0246468900, 0.0653070500, 0.1730446000");
          values ("0.1666686667, 0.1733226667, 0.1892476667, 0.2304276667, 0.3384556667, 0.6231346667, 1.3783866667", "0.1713751667, 0.1780331667, 0.1939651667, 0.2351701667, 0.3433201667, 0.6281531667, 1.3818311667", "0.1838165833, 0.1904825833, 0.2064195833, 0.2476445833, 0.3558755833, 0.6409015833, 1.3940725833", "0.2143803333, 0.2210563333, 0.2370023333, 0.2782303333, 0.3865073333, 0.6716853333, 1.4264383333", "0.2839558333, 0.2907138333, 0.3066848333, 0.3478708333, 0.4561448333, 0.7413868333, 1.4971708333", "0.4080351667, 0.4152811667, 0.4316071667, 0.4726641667, 0.5808441667, 0.8661141667, 1.6212441667", "0.6121800000, 0.6198500000, 0.6366600000, 0.6777100000, 0.7859000000, 1.0712300000, 1.8267200000");
        }
      }
      timing () {
        related_pin : S1;
        timing_sense : non_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
          index_2 ("0.0005000000, 0.0013248540, 0.0035104760, 0.0093017370, 0.0246468900, 0.0653070500, 0.1730446000");
          values ("0.1389676667, 0.1442026667, 0.1551296667, 0.1773326667, 0.2260486667, 0.3478656667, 0.6726716667", "0.1435961667, 0.1488281667, 0.1597631667, 0.1819831667, 0.2307831667, 0.3527331667, 0.6759611667", "0.1562845833, 0.1615215833, 0.1724625833, 0.1947115833, 0.2436285833, 0.3658565833, 0.6885575833", "0.1859193333, 0.1911563333, 0.2021063333, 0.2243713333, 0.2733303333, 0.3956083333, 0.7192863333", "0.2369068333, 0.2421198333, 0.2530718333, 0.2753428333, 0.3242308333, 0.4463318333, 0.7685108333", "0.3178551667, 0.3230991667, 0.3340761667, 0.3563471667, 0.4051691667, 0.5273241667, 0.8503641667", "0.4593000000, 0.4645600000, 0.4755500000, 0.4978700000, 0.5467400000, 0.6688800000, 0.9922500000");
        }
        cell_rise ("del_1_7_7") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
          index_2 ("0.0005000000, 0.0013248540, 0.0035104760, 0.0093017370, 0.0246468900, 0.0653070500, 0.1730446000");
          values ("0.1192606667, 0.1255826667, 0.1414696667, 0.1828106667, 0.2909786667, 0.5755196667, 1.3312166667", "0.1226101667, 0.1289321667, 0.1448161667, 0.1861571667, 0.2942891667, 0.5791871667, 1.3336511667", "0.1339475833, 0.1402685833, 0.1561615833, 0.1975125833, 0.3057125833, 0.5907055833, 1.3448825833", "0.1637433333, 0.1700703333, 0.1859503333, 0.2273083333, 0.3355643333, 0.6206923333, 1.3757283333", "0.2243348333, 0.2307598333, 0.2466038333, 0.2878938333, 0.3961448333, 0.6812948333, 1.4353408333", "0.3241891667, 0.3309721667, 0.3469601667, 0.3880871667, 0.4962641667, 0.7815141667, 1.5369341667", "0.4982900000, 0.5054500000, 0.5217400000, 0.5627800000, 0.6709800000, 0.9562600000, 1.7117400000");
        }
      }
    }
  }
}
