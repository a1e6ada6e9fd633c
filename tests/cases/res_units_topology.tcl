# Resistor topology of the res_units cases

cell res_units

ports {
    VDD supply
    VSS ground
}

devices {
    RA {role resistor model rppd ends {NP NQ}}
    RB {role resistor model rppd ends {NQ VSS}}
}

arrays {
    resistor {cell res_array ports {P NP Q NQ VSS VSS}}
}
