# Listed misses

Test cases that fail and stay in, each as an xfail with its reason. None fails CI.

| test | reason | since |
|---|---|---|
