kind = "models"

[[spec]]
name = "gain"
about = "about gain"

[[spec]]
name = "offset"
about = "about offset"

[[spec]]
name = "tail_copy"
about = "about tail copy"
stretch = true

[[spec]]
name = "noise"
about = "about noise"
stretch = true
