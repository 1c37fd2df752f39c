[routed]
odb = "build/block.odb"
