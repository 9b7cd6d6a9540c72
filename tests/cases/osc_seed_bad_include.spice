* Test input of osc_seed's include expansion: a file that includes one that does not exist.
.include no_such_file.spice
