# Magic extraction of {{ cell }} ({{ parasitics }})
# A failing command stops the run with exit status 1, because Magic reading
# a script from standard input would otherwise carry on past the error.
if {[catch {
    addpath "{{ mag_dir }}"
    gds readonly true
    load "{{ mag_path }}"
    select top cell

    # devices and capacitance
    extract path .
{% if resistance %}
    extract do resistance
{% endif %}
    extract all
{% if resistance %}

    # resistance network
    ext2sim labels on
    ext2sim
    extresist all
{% else %}

    # device positions
    ext2sim
{% endif %}

    # flat ngspice subcircuit
    ext2spice format ngspice
    ext2spice scale off
    ext2spice merge none
    ext2spice hierarchy off
    ext2spice subcircuit on
    ext2spice subcircuit top on
    ext2spice cthresh 0
    ext2spice rthresh 0
    ext2spice extresist {{ "on" if resistance else "off" }}
    ext2spice -o {{ output }}
} message]} {
    puts stderr "extraction failed: $message"
    exit 1
}
quit -noprompt
