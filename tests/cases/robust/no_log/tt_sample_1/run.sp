robust: a run folder whose log is missing
