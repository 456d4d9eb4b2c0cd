* a file with no subcircuit in it
