    cell ("{{ cell }}") {
        area : {{ area }};
        pg_pin ("VPWR") {
            pg_type : primary_power;
            voltage_name : "VPWR";
        }
        pg_pin ("VGND") {
            pg_type : primary_ground;
            voltage_name : "VGND";
        }
        pg_pin ("VPB") {
            pg_type : nwell;
            physical_connection : device_layer;
            voltage_name : "VPB";
        }
        pg_pin ("VNB") {
            pg_type : pwell;
            physical_connection : device_layer;
            voltage_name : "VNB";
        }
{% for pin in inputs %}
        pin ("{{ pin.name }}") {
            direction : input;
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            capacitance : {{ pin.capacitance }};
            rise_capacitance : {{ pin.rise }};
            fall_capacitance : {{ pin.fall }};
        }
{% endfor %}
{% for pin in outputs %}
        pin ("{{ pin.name }}") {
            direction : output;
            function : "{{ pin.function }}";
            related_power_pin : "VPWR";
            related_ground_pin : "VGND";
            max_capacitance : {{ pin.max_capacitance }};
            max_transition : {{ pin.max_transition }};
{% for timing in pin.timings %}
            timing () {
                related_pin : "{{ timing.related }}";
                timing_sense : {{ timing.sense }};
                timing_type : combinational;
{% if timing.when %}
                when : "{{ timing.when }}";
                sdf_cond : "{{ timing.sdf_cond }}";
{% endif %}
{% for table in timing.tables %}
                {{ table.name }} ("{{ table.template }}") {
                    index_1 ("{{ table.index_1 }}");
                    index_2 ("{{ table.index_2 }}");
                    values ({{ table.rows }});
                }
{% endfor %}
            }
{% endfor %}
        }
{% endfor %}
    }
