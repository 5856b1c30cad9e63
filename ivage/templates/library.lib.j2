/* {{ banner }} */
{% if corner.extrapolated %}/* Extrapolated: the operating and stress temperature, {{ '%g' % corner.temp }} C, lies outside -40 to 125 C. */
{% endif %}library ("{{ library }}") {
    technology ("cmos");
    delay_model : "table_lookup";
    time_unit : "{{ header.time_unit }}";
    voltage_unit : "{{ header.voltage_unit }}";
    current_unit : "{{ header.current_unit }}";
    pulling_resistance_unit : "{{ header.pulling_resistance_unit }}";
    leakage_power_unit : "{{ header.leakage_power_unit }}";
    capacitive_load_unit ({{ header.capacitive_load_unit[0] }}, "{{ header.capacitive_load_unit[1] }}");
    input_threshold_pct_rise : {{ header.input_threshold_pct_rise }};
    input_threshold_pct_fall : {{ header.input_threshold_pct_fall }};
    output_threshold_pct_rise : {{ header.output_threshold_pct_rise }};
    output_threshold_pct_fall : {{ header.output_threshold_pct_fall }};
    slew_lower_threshold_pct_rise : {{ header.slew_lower_threshold_pct_rise }};
    slew_lower_threshold_pct_fall : {{ header.slew_lower_threshold_pct_fall }};
    slew_upper_threshold_pct_rise : {{ header.slew_upper_threshold_pct_rise }};
    slew_upper_threshold_pct_fall : {{ header.slew_upper_threshold_pct_fall }};
    slew_derate_from_library : {{ header.slew_derate_from_library }};
    default_max_transition : {{ default_max_transition }};
    nom_process : {{ process_value }};
    nom_temperature : {{ corner.temp }};
    nom_voltage : {{ corner.vdd }};
    operating_conditions ("{{ corner.name }}") {
        process : {{ process_value }};
        temperature : {{ corner.temp }};
        voltage : {{ corner.vdd }};
    }
    default_operating_conditions : "{{ corner.name }}";
    voltage_map ("VPWR", {{ corner.vdd }});
    voltage_map ("VGND", 0.0);
    voltage_map ("VPB", {{ corner.vdd }});
    voltage_map ("VNB", 0.0);
{% for template in templates %}
    lu_table_template ("{{ template.name }}") {
        variable_1 : input_net_transition;
        variable_2 : total_output_net_capacitance;
        index_1 ("{{ template.index_1 }}");
        index_2 ("{{ template.index_2 }}");
    }
{% endfor %}
{% for cell in cells %}
{{ cell }}
{% endfor %}
}
