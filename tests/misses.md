# Known misses

Test cases that fail and stay in, and weaknesses found by probes or by reasoning. A case
named in the table is run by tests/run.sh and reported as a miss; it does not fail CI.

| case | what it shows | why it is not mended yet |
|---|---|---|
