# Design notes

Each design failure met on the way, with its cause and its fix. Figures name the run that showed them and
come from the schematic (transistors, estimated wire loads) unless stated.

