* Synthetic kahto_ota that prints figure-like lines while it loads
.include synthetic_ota.spice

.control
echo offset_mv = 0
echo code = 99
.endc
