chatrim power-down in mission mode and during a trim search, with the logic in the loop
.include $ROOT/spice/chatrim_amp.spice
.include $ROOT/spice/chatrim.spice
.include $ROOT/benches/lib/trim_logic.spice

* the nominal part ends its undisturbed searches on +0
.include $ROOT/benches/lib/modechange_sequence.sp
