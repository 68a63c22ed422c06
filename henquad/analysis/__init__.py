"""Hand analysis of qmix: switching gains, the nmos law, MGTR sizing and the budgets."""
