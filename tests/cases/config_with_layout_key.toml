[library]
cells = ["kv_core", "kv_trim"]

# the drawn core
[[cell]]
name = "kv_core"
layout = "build/gds/kv_core.gds"
parasitics = "c"
extracted = "build/extracted/kv_core_own.spice"

[spice]
options = "reltol=1e-4"
