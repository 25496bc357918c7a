class StudyError(Exception):
    pass
