# icemargin control clock net

# keep the tree builder off CLK
set_cts_config -skip_nets CLK
