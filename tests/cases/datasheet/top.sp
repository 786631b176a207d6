datasheet case: the top, which holds every block
.include $ROOT/cells/dunlink.spice
xdut tank_p tank_n vddl vddh 0 en code0 code1 code2 code3 data rx dunlink
.end
