class ProjectError(Exception):
    """An error of the project's inputs or results, printed as 'samplecap: <message>'."""


class BuildFailed(ProjectError):
    pass
