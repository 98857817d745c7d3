/* The old ideal-source tables (tests/test_lib_inuse.sh, tests/cases/lib/inuse.cases: old_ideal must FAIL): lutmux4_1's
   S0->X and S1->X cell_rise and cell_fall of views/sky130_mz_ef__tt_025C_1v80.lib at commit 4eae9ef (before issue 14:
   ideal sources on every data pin), the library header kept, everything else of the cell dropped. */
library ("sky130_mz_ef__tt_025C_1v80") {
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
  default_operating_conditions : tt_025C_1v80;
  voltage_map (VGND, 0.0000000000);
  voltage_map (VNB, 0.0000000000);
  voltage_map (VPB, 1.8000000000);
  voltage_map (VPWR, 1.8000000000);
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
  nom_temperature : 25.0000000000;
  nom_voltage : 1.8000000000;
  operating_conditions ("tt_025C_1v80") {
    voltage : 1.8000000000;
    process : 1.0000000000;
    temperature : 25.0000000000;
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
      max_capacitance : 0.1332000000;
      max_transition : 1.4995225895;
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
          values ("0.2765076667, 0.2837536667, 0.2990516667, 0.3304066667, 0.4000246667, 0.5756236667, 1.0410466667", "0.2809421667, 0.2881851667, 0.3034891667, 0.3348681667, 0.4045431667, 0.5799831667, 1.0440711667", "0.2933425833, 0.3005885833, 0.3158935833, 0.3472975833, 0.4170575833, 0.5926605833, 1.0561925833", "0.3250933333, 0.3323393333, 0.3476553333, 0.3790783333, 0.4489093333, 0.6246793333, 1.0896383333", "0.3998798333, 0.4071368333, 0.4224658333, 0.4539148333, 0.5237168333, 0.6995738333, 1.1652808333", "0.5362241667, 0.5434741667, 0.5587641667, 0.5901941667, 0.6599441667, 0.8357241667, 1.3004041667", "0.7543500000, 0.7616200000, 0.7769600000, 0.8084000000, 0.8781800000, 1.0539500000, 1.5187800000");
        }
        cell_rise ("del_1_7_7") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
          index_2 ("0.0005000000, 0.0013248540, 0.0035104760, 0.0093017370, 0.0246468900, 0.0653070500, 0.1730446000");
          values ("0.2769266667, 0.2845796667, 0.3028236667, 0.3489816667, 0.4696036667, 0.7874746667, 1.6293166667", "0.2821001667, 0.2897581667, 0.3080151667, 0.3542111667, 0.4749071667, 0.7925991667, 1.6328611667", "0.2952205833, 0.3028815833, 0.3211475833, 0.3673685833, 0.4881665833, 0.8061175833, 1.6458525833", "0.3272783333, 0.3349493333, 0.3532163333, 0.3994503333, 0.5203063333, 0.8384343333, 1.6793083333", "0.4028428333, 0.4105378333, 0.4288118333, 0.4750358333, 0.5958948333, 0.9141008333, 1.7558308333", "0.5654441667, 0.5732941667, 0.5916641667, 0.6377941667, 0.7586241667, 1.0769141667, 1.9184641667", "0.8458200000, 0.8543200000, 0.8732300000, 0.9193700000, 1.0401900000, 1.3585800000, 2.2005300000");
        }
      }
      timing () {
        related_pin : S1;
        timing_sense : non_unate;
        timing_type : combinational;
        cell_fall ("del_1_7_7") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
          index_2 ("0.0005000000, 0.0013248540, 0.0035104760, 0.0093017370, 0.0246468900, 0.0653070500, 0.1730446000");
          values ("0.2100436667, 0.2172776667, 0.2325526667, 0.2638786667, 0.3334826667, 0.5091206667, 0.9745856667", "0.2147051667, 0.2219431667, 0.2372221667, 0.2685681667, 0.3382111667, 0.5136521667, 0.9775781667", "0.2277585833, 0.2349945833, 0.2502825833, 0.2816585833, 0.3514035833, 0.5270275833, 0.9910725833", "0.2602553333, 0.2674943333, 0.2827923333, 0.3141953333, 0.3840353333, 0.5598553333, 1.0245583333", "0.3278238333, 0.3350538333, 0.3503598333, 0.3817728333, 0.4515328333, 0.6272558333, 1.0908008333", "0.4369471667, 0.4442061667, 0.4595241667, 0.4909241667, 0.5606541667, 0.7364541667, 1.2016241667", "0.6121300000, 0.6193700000, 0.6347100000, 0.6661600000, 0.7359400000, 0.9117200000, 1.3765900000");
        }
        cell_rise ("del_1_7_7") {
          index_1 ("0.0100000000, 0.0230506000, 0.0531329000, 0.1224740000, 0.2823110000, 0.6507430000, 1.5000000000");
          index_2 ("0.0005000000, 0.0013248540, 0.0035104760, 0.0093017370, 0.0246468900, 0.0653070500, 0.1730446000");
          values ("0.1896086667, 0.1972396667, 0.2154896667, 0.2616916667, 0.3824666667, 0.7012956667, 1.5447166667", "0.1948901667, 0.2025331667, 0.2208141667, 0.2671131667, 0.3881091667, 0.7060331667, 1.5427711667", "0.2054465833, 0.2130795833, 0.2313345833, 0.2775555833, 0.3981645833, 0.7153405833, 1.5510425833", "0.2289353333, 0.2364363333, 0.2546253333, 0.3009083333, 0.4216813333, 0.7396983333, 1.5817283333", "0.2998918333, 0.3074068333, 0.3255708333, 0.3718288333, 0.4926028333, 0.8107108333, 1.6530808333", "0.4326171667, 0.4403821667, 0.4586941667, 0.5048541667, 0.6256641667, 0.9438741667, 1.7860241667", "0.6508000000, 0.6592700000, 0.6782000000, 0.7244300000, 0.8452500000, 1.1635400000, 2.0058400000");
        }
      }
    }
  }
}
