# Access cases

fixture_N.json is the dump of the access fixture's N run, written by
`sorrel access --fixture --work build/access` (build/access/fixture_N/access.json)
from lef/sosy_dfxmh_1.lef, with its odb path made relative to the project.
test_the_committed_fixture_run_follows_the_lef holds it to the committed LEF.
