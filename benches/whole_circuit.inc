* fragment
