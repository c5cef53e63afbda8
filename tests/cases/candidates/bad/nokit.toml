# A candidate for the made-up kit nokit.
description = "gear integration"
options = "method=gear"
kit = "nokit"
