"""uplatile: a 12-track SKY130 row library and clock-delayed PLA macros."""
