# pd reaches sample_valid and cm_init through the flops' clear arcs, which OpenSTA leaves
# untimed unless asked. Sourced inside a proc, hence the global name.
set ::sta_preset_clear_arcs_enabled 1
