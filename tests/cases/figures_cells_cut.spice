* The cells of bench wakeup
* echora_core, extracted by Magic
