# Dies of the trim case bench (benches/trim_cases.py): seeds of the kit's mismatch models
# in the order of benches/trim_case.sp. Each carries the sum of the input pair's drawn
# threshold shifts at each corner, so that a deck or layout that draws other dies fails
# instead of passing on them. Found by `make trim-scan` at tt over seeds 1 to 200 on
# commit 960727f, where the search of these four ended on code 0 (doc/failures.md,
# section "Comparator and core").

[[case]]
seed = 51
pair_delvto = {tt = 0.0100474, slow = 0.0100474, fast = 0.0100474}

[[case]]
seed = 92
pair_delvto = {tt = 0.00687353, slow = 0.00687353, fast = 0.00687353}

[[case]]
seed = 168
pair_delvto = {tt = 0.00470532, slow = 0.00470532, fast = 0.00470532}

[[case]]
seed = 191
pair_delvto = {tt = 0.0119827, slow = 0.0119827, fast = 0.0119827}
